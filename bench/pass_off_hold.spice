pass_off_hold: pass current in PASS_OFF with VOUT held by the tester's supply, read at the pass array's own pin
.include bench/leaves.spice
.include spice/ldo_analog.spice
.include bench/board.spice
.param vdd=3.3 dvdd=1.8 esr=10m vhold=1.8

Vsupply supply 0 pwl(0 0 200u {vdd})
xin supply vin board_input
xref vref board_reference
xout vout board_output
xpad atest board_pad
Vdvdd dvdd 0 {dvdd}

* tester supply on VOUT from power-up: sources and sinks, 1 ohm
Vhold hold 0 {vhold}
Rhold hold vout 1

* divider and sink on the held output; the core's VOUT pin (pass array drains, limiter sense gates) on its own
xdut vin vpass 0 vref dvdd en_fb en_pg en_sense pass_off atest vout vout ldo_analog_core
Vpass vpass vout 0

* PASS_OFF from the controller at DVDD level through 1 kohm, 0.5 ms after power-up, then held
Venoff enoff_source 0 pwl(0 0 0.5m 0 0.502m {dvdd})
Renoff enoff_source pass_off 1k
Vlow low 0 0
Renfb low en_fb 1k
Renpg low en_pg 1k
Rensense low en_sense 1k

.control
set num_threads=1
save v(vout) v(vin) v(xdut.pg) i(Vpass)
tran 10u 20.5m
let pass_a = -1e30
let pass_max_a = -1e30
let vin_v = -1e30
let pg_v = -1e30
meas tran pass_a avg i(Vpass) from=20m to=20.5m
meas tran pass_max_a max i(Vpass) from=1m to=20.5m
meas tran vin_v avg v(vin) from=20m to=20.5m
meas tran pg_v avg v(xdut.pg) from=20m to=20.5m
if pass_a > -1e29 and pass_max_a > -1e29 and vin_v > -1e29 and pg_v > -1e29
  let pass_off_held_ua = pass_a*1e6
  let pass_off_held_max_ua = pass_max_a*1e6
  let pass_off_pg_drop_mv = (vin_v - pg_v)*1e3
  print pass_off_held_ua pass_off_held_max_ua pass_off_pg_drop_mv
else
  echo "pass_off_hold bench: a measurement failed"
end
.endc
.end
