pass array block bench: current at 0.3 V drop, mirror ratios
.include build/netlist/ldo_pass.spice
.param vdd=3.3
.param ilimit_drive=181u ishort_drive=50.5u

* dropout point: input 2.06 V, output 1.76 V, pass gate held at 0.6 V
Vin vin 0 2.06
Vpg pg 0 0.6
Vout vout 0 1.76
xpass vin pg vout ldo_pass

* mirror: the finger fed by a driver current, output at 1.8 V from vdd
Vin2 vin2 0 {vdd}
Idrive pg2 0 4.17u
Vout2 vout2 0 1.8
xmirror vin2 pg2 vout2 ldo_pass

* mirror at the limit test's points: output at 1.4 V fed with the whole bank's current,
* output at 0 V with the short-circuit pair's
Vin3 vin3 0 {vdd}
Ilimit pg3 0 {ilimit_drive}
Vout3 vout3 0 1.4
xlimit vin3 pg3 vout3 ldo_pass
Vin4 vin4 0 {vdd}
Ishort pg4 0 {ishort_drive}
Vout4 vout4 0 0
xshort vin4 pg4 vout4 ldo_pass

.control
set num_threads=1
op
let drop_current_ma = i(Vout)*1e3
let mirror_ratio = i(Vout2)/4.17u
let mirror_ratio_limit = i(Vout3)/@Ilimit[dc]
let mirror_ratio_short = i(Vout4)/@Ishort[dc]
print drop_current_ma mirror_ratio mirror_ratio_limit mirror_ratio_short
.endc
.end
