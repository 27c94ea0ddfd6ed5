.subckt ldo_analog_core VIN VOUT VSS VREF DVDD EN_FB EN_PG EN_SENSE PASS_OFF ATEST VSENSE VSINK

* bias
xbias VIN VSS PB NB ldo_bias

* loop core: amplifier, driver, pass array and the foldback limiter on the driver source
xloop VIN VSS VREF FB VOUT PB NB POFF_H SENSE_H PG DSRC ldo_core
xdiv VSENSE FB VSS ldo_divider

* overshoot sink on VOUT, held off in LSENSE where the tester forces VOUT
xsink VIN VSS VSINK FB VREF NB SENSE_H ldo_discharge

* mode enables, cleared while DVDD is absent
xdet VIN VSS DVDD PB CLR_H ldo_dvdd_detect
xshfb VIN VSS DVDD EN_FB CLR_H FB_H FB_B ldo_levelshift
xshpg VIN VSS DVDD EN_PG CLR_H PGSEL_H PGSEL_B ldo_levelshift
xshsense VIN VSS DVDD EN_SENSE CLR_H SENSE_H SENSE_B ldo_levelshift
xshoff VIN VSS DVDD PASS_OFF CLR_H POFF_H POFF_B ldo_levelshift

* analog test mux
xmux VIN VSS FB PG DSRC ATEST FB_H FB_B PGSEL_H PGSEL_B SENSE_H SENSE_B ldo_testmux

.ends ldo_analog_core

* the divider and the sink join VOUT at the pass array; the stability bench opens the divider's join for
* its probe, and the sink bench reads the sink current at its own
.subckt ldo_analog VIN VOUT VSS VREF DVDD EN_FB EN_PG EN_SENSE PASS_OFF ATEST
xcore VIN VOUT VSS VREF DVDD EN_FB EN_PG EN_SENSE PASS_OFF ATEST VOUT VOUT ldo_analog_core
.ends ldo_analog
