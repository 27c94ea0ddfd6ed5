overshoot sink current in regulation, at no load and at 1 mA
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 pwl(0 0 200u {vdd})
xin supply vin board_input
xref vref board_reference
xout vout board_output
xpad atest board_pad
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xdut vin vout 0 vref dvdd en_fb en_pg en_sense pass_off atest vout vsink ldo_analog_core

* sink current read at its own pin
Vsink vout vsink 0

* no load to 6 ms, then 1 mA
Bload vout 0 i = 1m*(time > 6m ? 1 : 0)*tanh(max(v(vout), 0)/50m)

.control
set num_threads=1
save v(vout) i(Vsink)
tran 2u 10m
meas tran sink_noload avg i(Vsink) from=5.5m to=6m
meas tran sink_load avg i(Vsink) from=9.5m to=10m
meas tran vout_noload avg v(vout) from=5.5m to=6m
let sink_noload_na = sink_noload*1e9
let sink_1ma_na = sink_load*1e9
print sink_noload_na sink_1ma_na vout_noload
.endc
.end
