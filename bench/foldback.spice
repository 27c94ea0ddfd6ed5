foldback curve: output forced in steps from 2.0 V down to 0 V after start-up blanking has ended
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 pwl(0 0 100u {vdd})
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board

* output forced by a stiff source: 2.0 V until 0.6 ms, then down to 0 V in 50 mV steps of 80 us.
* The staircase is a ramp plus a sawtooth that cancels it except in the last 5 us of each step.
Vforce mid 0 pwl(0 0 150u 0 200u 2.0 600u 2.0 3.88m -0.05)
Vsaw force mid pwl(0 0 75u 46.875m 80u 0) r=0 td=600u
Rforce force vout 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(force) i(Vforce) l.xb.xout.lpath#branch
tran 2u 3.875m

* current out of the VOUT pin, the output capacitor's share included
let iout = i(Vforce) + l.xb.xout.lpath#branch
wrdata foldback.txt v(force) v(vout) iout

* settled current at the end of the 1.4 V and 0 V steps
meas tran fold_ilim_a avg iout from=1.595m to=1.635m
meas tran fold_isc_a avg iout from=3.835m to=3.875m
let fold_ilim_ma = fold_ilim_a*1e3
let fold_isc_ma = fold_isc_a*1e3
print fold_ilim_ma fold_isc_ma
.endc
.end
