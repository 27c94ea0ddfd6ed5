gate driver block bench: level shift, drive into the pass array, PASS_OFF with the driver running
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_driver.spice
.include build/netlist/ldo_pass.spice
.param vdd=3.3 offlevel=0

Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
xbias vin 0 pb nb ldo_bias

* amplifier output from a source through the amplifier's output resistance
Vgate gate_source 0 1.5
Rgate gate_source gate 1meg
xdrv vin 0 gate pg dsrc pb nb off 0 fb vref ldo_driver
Voff off 0 {offlevel*vdd}

* detector inputs in regulation, FB at VREF
Vreference refsource 0 1.2
Rreference refsource vref 10k
Vfeedback fbsource 0 1.2
Rfeedback fbsource fb 150k

* next stages: the pass array into a 1.8 V output, the bank as a released switch
xpass vin pg vout ldo_pass
Vout vout 0 1.8
Rbank dsrc 0 300

.control
set num_threads=1
save v(gate) v(xdrv.dg) v(pg) i(Vout) i(Vgate)
dc Vgate 0.5 2.5 5m
let ipass_ma = i(Vout)*1e3
let shift = v(gate) - v(xdrv.dg)
meas dc shift_v find shift at=1.5
meas dc gate_20ma_v find v(gate) when ipass_ma=20
meas dc pg_20ma_v find v(pg) when ipass_ma=20
meas dc gate_top_ma find ipass_ma at=2.4
meas dc gate_dc_a find i(Vgate) at=1.5
let gate_dc_na = gate_dc_a*1e9
print shift_v gate_20ma_v pg_20ma_v gate_dc_na
alterparam offlevel = 1
reset
op
let off_pass_ua = i(Vout)*1e6
let off_pg_v = v(pg)
print off_pass_ua off_pg_v
.endc
.end
