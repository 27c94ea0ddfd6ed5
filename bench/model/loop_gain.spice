model parameters: loop gain by voltage injection at the amplifier input, line regulation, loads 0 and 20 mA
.include bench/leaves.spice
.param vdd=3.3 iload=0

Vsupply supply 0 dc {vdd} ac 0
Rsupply supply vin 0.1
Cinput vin 0 1u
Vreference refsource 0 1.2
Rreference refsource vref 10k noisy=0
xbias vin 0 pb nb ldo_bias
Voff off 0 0
xcore vin 0 vref fb vout pb nb off off pg dsrc ldo_core
Vdivider vout divider_top 0
xdiv divider_top fbdiv 0 ldo_divider

* board output capacitor and the load
Lpath vout mid 1n
Resr mid cap 10m
Cout cap 0 1u
Iload vout 0 {iload}

* loop break: a series source between the divider tap and the amplifier input, whose gate draws no
* current, so voltage injection alone gives the loop gain
Vinject fb fbdiv dc 0 ac 1

.control
set num_threads=1

* Newton iteration on the core with its overshoot detector and anti-windup fails at the cold corners,
* so every operating point comes from a 5 ms transient from power-up instead
optran 0 0 0 20u 5m 0

* Plain operating points. The bench rejects one that is not regulating (output level, input current,
* loop gain): at 1 mA, a load this deck leaves out, several corners land near 0.6 V.

* no load
op
let vout_0_v = v(vout)
let vin_0_v = v(vin)
let pg_0_v = v(pg)
let iq_ua = -i(Vsupply)*1e6
let divider_ratio = v(fbdiv)/v(vout)
let divider_ua = i(Vdivider)*1e6
print vout_0_v vin_0_v pg_0_v iq_ua divider_ratio divider_ua
ac dec 10 10m 100meg
let gain_db = db(mag(v(fbdiv)/v(fb)))
let loop_gain_0_db = -1e30
let pole_0_hz = -1e30
meas ac loop_gain_0_db find gain_db at=10m
let half = loop_gain_0_db - 3.0103
meas ac pole_0_hz when gain_db=half fall=1
if loop_gain_0_db > -1e29 and pole_0_hz > -1e29
  print loop_gain_0_db pole_0_hz
end
alter Vinject acmag=0
alter Vsupply acmag=1
ac lin 1 10m 10m
let line_0_mv_per_v = 1e3*real(v(vout)/v(vin))
print line_0_mv_per_v

* 20 mA
alterparam iload = 20m
reset
alter Vinject acmag=1
alter Vsupply acmag=0
op
let vout_20_v = v(vout)
let vin_20_v = v(vin)
let pg_20_v = v(pg)
print vout_20_v vin_20_v pg_20_v
ac dec 10 10m 100meg
let gain_db = db(mag(v(fbdiv)/v(fb)))
let loop_gain_20_db = -1e30
let pole_20_hz = -1e30
meas ac loop_gain_20_db find gain_db at=10m
let half = loop_gain_20_db - 3.0103
meas ac pole_20_hz when gain_db=half fall=1
if loop_gain_20_db > -1e29 and pole_20_hz > -1e29
  print loop_gain_20_db pole_20_hz
end
alter Vinject acmag=0
alter Vsupply acmag=1
ac lin 1 10m 10m
let line_20_mv_per_v = 1e3*real(v(vout)/v(vin))
print line_20_mv_per_v
.endc
.end
