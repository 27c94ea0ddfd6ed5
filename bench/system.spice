whole regulator in normal operation: start-up, load steps, input steps
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

* input: ramp to vdd, then steps between 2.3 V and 3.6 V
Vsupply supply 0 pwl(0 0 1m {vdd} 8m {vdd} 8.02m 2.3 11m 2.3 11.02m 3.6 14m 3.6 14.02m {vdd}
+ 22m {vdd} 22.02m 2.3 26m 2.3 26.02m 3.6 30m 3.6)
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board

* load: 0, 20 mA from 5 ms to 17 ms, 0 again
Iload vout 0 pwl(0 0 5m 0 5.001m 20m 17m 20m 17.001m 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xb.vin) @iload[current]
tran 2u 30m
wrdata system.txt v(vout) v(xb.vin) @iload[current]

* settled output at the end of each interval
meas tran start avg v(vout) from=4.5m to=5m
meas tran load_vdd avg v(vout) from=7.5m to=8m
meas tran load_low avg v(vout) from=10.5m to=11m
meas tran load_high avg v(vout) from=13.5m to=14m
meas tran load_back avg v(vout) from=16.5m to=17m
meas tran idle_vdd avg v(vout) from=21.5m to=22m
meas tran idle_low avg v(vout) from=25.5m to=26m
meas tran idle_high avg v(vout) from=29.5m to=30m

let errors = vector(8)
let errors[0] = abs(start - 1.8)
let errors[1] = abs(load_vdd - 1.8)
let errors[2] = abs(load_low - 1.8)
let errors[3] = abs(load_high - 1.8)
let errors[4] = abs(load_back - 1.8)
let errors[5] = abs(idle_vdd - 1.8)
let errors[6] = abs(idle_low - 1.8)
let errors[7] = abs(idle_high - 1.8)
let vout_error_pct = vecmax(errors)/1.8*100
meas tran vout_peak_v max v(vout) from=1m to=30m
meas tran vout_dip_v min v(vout) from=4m to=30m
print vout_error_pct vout_peak_v vout_dip_v
.endc
.end
