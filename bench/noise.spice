output noise at 10 mA, 10 Hz to 100 kHz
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

noise v(vout) Vsupply dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

* density curve
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
