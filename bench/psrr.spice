supply rejection at 10 mA
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 dc {vdd} ac 1
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board
* sink load, collapsing below 50 mV as an electronic load does, so no operating point has VOUT negative
Bload vout 0 i = 10m*tanh(max(v(vout), 0)/50m)

.control
set num_threads=1

* operating points come from a 30 ms power-up transient: a plain one can fail to converge,
* or land in a state with the loop off, among the limiter's timers and latches
optran 0 0 0 20u 30m 500u

save v(vout) v(supply)
ac dec 20 10 1meg
let rejection = -db(v(vout)/v(supply))
meas ac psrr_1khz_db find rejection at=1k
meas ac psrr_100khz_db find rejection at=100k
print psrr_1khz_db psrr_100khz_db
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
