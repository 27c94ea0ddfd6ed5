start-up: input ramps with a resistor or a current-sink load, and a late reference
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m
.param ramp=1m rload=90 isink=0 refup=1u

Vsupply supply 0 pwl(0 0 {ramp} {vdd})
xin supply vin board_input
Vreference refsource 0 pwl(0 0 {refup} 0 {refup+10u} 1.2)
Rreference refsource vref 10k noisy=0
xout vout board_output
xpad atest board_pad
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xdut vin vout 0 vref dvdd en_fb en_pg en_sense pass_off atest ldo_analog
Rload vout 0 {rload}
* sink load, collapsing below 50 mV as an electronic load does
Bload vout 0 i = {isink}*tanh(max(v(vout), 0)/50m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)

* 1 ms ramp into 90 ohm
tran 2u 3m
meas tran final_r avg v(vout) from=2.8m to=3m
let band_r = abs(v(vout)/final_r - 1)
meas tran last_r when band_r=0.02 cross=last
let late = (last_r - 1m)*1e6
let settle_us = (late + abs(late))/2
let final_v = final_r
print settle_us final_v
wrdata startup_90ohm.txt v(vout) v(vin)

* 1 ms ramp into a 20 mA sink
alterparam rload=1e9
alterparam isink=20m
reset
tran 2u 3m
meas tran final_s avg v(vout) from=2.8m to=3m
let band_s = abs(v(vout)/final_s - 1)
meas tran last_s when band_s=0.02 cross=last
let late = (last_s - 1m)*1e6
let sink_settle_us = (late + abs(late))/2
let sink_final_v = final_s
print sink_settle_us sink_final_v

* 10 ms ramp into a 20 mA sink, reference arriving 2 ms after the input
alterparam ramp=10m
alterparam refup=12m
reset
tran 5u 16m
meas tran final_l avg v(vout) from=15.8m to=16m
let band_l = abs(v(vout)/final_l - 1)
meas tran last_l when band_l=0.02 cross=last
let late = (last_l - 12.01m)*1e6
let late_ref_settle_us = (late + abs(late))/2
let late_ref_final_v = final_l
print late_ref_settle_us late_ref_final_v
.endc
.end
