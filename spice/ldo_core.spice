* loop core: amplifier, driver, limiter and pass array, drawn as one cell (layout/ldo_core.tcl)
.subckt ldo_core VIN VSS VREF FB VOUT PB NB POFF_H SENSE_H PG DSRC
xota VIN VSS VREF FB GATE NB ldo_ota
xdrv VIN VSS GATE PG DSRC PB NB POFF_H SENSE_H FB VREF ldo_driver
xpass VIN PG VOUT ldo_pass
xlim VIN VSS VOUT VREF DSRC PB NB POFF_H SENSE_H ldo_limiter
.ends ldo_core
