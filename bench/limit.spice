current limit: output held at 1.4 V, then at 0 V, after start-up blanking has ended
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m

Vsupply supply 0 pwl(0 0 100u {vdd})
Vdvdd dvdd 0 {dvdd}
xmodes en_fb en_pg en_sense pass_off board_modes_off
xb supply vout dvdd en_fb en_pg en_sense pass_off atest ldo_on_board

* output forced by a stiff source once the input is up: 1.4 V from 0.2 ms, then 0 V from 3 ms
Vforce force 0 pwl(0 0 150u 0 200u 1.4 3m 1.4 3.01m 0)
Rforce force vout 0.1

.control
set num_threads=1
save v(vout) i(Vforce)
tran 2u 5m
meas tran ilim_a avg i(Vforce) from=2.5m to=3m
meas tran isc_a avg i(Vforce) from=4.5m to=5m
let ilim_ma = ilim_a*1e3
let isc_ma = isc_a*1e3
let isc_ratio = isc_a/ilim_a
print ilim_ma isc_ma isc_ratio
.endc
.end
