foldback limiter block bench
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_limiter.spice
.param vdd=3.3 dvdd=1.8
.param vlimit={min(1.4, vdd-1.3)}
.param refstep=1
.param tshort=70m vshort=0.3
.param copy_r=1m hold_r=1T hold_short=1 hold_limit=1

* supply, reference and bias (the VREF step falls in the second run only)
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vin 0.1
Cin vin 0 1u
Vrefsrc vref_src 0 PWL(0 0 10u 1.2 {refstep} 1.2 {refstep+2n} 1.25)
Rref vref_src vref 10k
Xbias vin 0 pb nb ldo_bias

* limiter on its own supply meter
Vlimiter vin vin_limiter 0
Xlimiter vin_limiter 0 vout vref dsrc pb nb poff_h sense_h ldo_limiter

* driver copy into DSRC through the degeneration resistor, sized as in ldo_driver
Rgate vin gate 10k
XMdriver vin gate source 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=1 nf=4 ad=8.7 as=11.6 pd=64.64 ps=87.32 mult=1 m=1
XRdegen copy source 0 sky130_fd_pr__res_high_po_1p41 L=7.5 mult=1 m=1
Rcopy copy dsrc_meter {copy_r}
Vdsrc dsrc_meter dsrc 0

* DSRC hold for the bank currents, open until the held run swaps it for the driver copy
Vhold hold 0 PWL(0 {hold_short} {tshort} {hold_short} {tshort+10n} {hold_limit})
Rhold hold dsrc_meter {hold_r}

* output: 70 ms shorted (blanking and its repeats), limit, release, normal, then 0.3 V for the sense mode
Voutsrc vout_src 0 PWL(0 {vshort} {tshort} {vshort} {tshort+10n} {vlimit} {tshort+0.4m} {vlimit}
+ {tshort+0.40001m} {vdd-0.3} {tshort+0.6m} {vdd-0.3} {tshort+0.60001m} 1.8 {tshort+2.6m} 1.8 {tshort+2.60001m} 0.3)
Rout vout_src vout 10

* mode inputs from level shifters, 1 kohm and 2 ns edges
Vpoff poff_src 0 0
Rpoff poff_src poff_h 1k
Vsense sense_src 0 PWL(0 0 72.65m 0 72.650002m {vdd} 72.9m {vdd} 72.900002m 0)
Rsense sense_src sense_h 1k

.control
set num_threads=1
save i(Vdsrc) i(Vlimiter) v(vin) v(dsrc) v(sense_h) v(xlimiter.ref_top)
tran 2u 73.6m

* settled region currents, with the reference read through the short-circuit pair of 200 fingers
let short = -1e30
let limit = -1e30
let release = -1e30
let iq = -1e30
let sense_short = -1e30
let dsrc_short = -1e30
let dsrc_limit = -1e30
meas tran short avg i(Vdsrc) from=0.9m to=1m
meas tran dsrc_short avg v(dsrc) from=0.9m to=1m
meas tran limit avg i(Vdsrc) from=70.3m to=70.4m
meas tran dsrc_limit avg v(dsrc) from=70.3m to=70.4m
meas tran release avg i(Vdsrc) from=70.5m to=70.6m
meas tran iq avg i(Vlimiter) from=72.4m to=72.6m
meas tran sense_short avg i(Vdsrc) from=72.8m to=72.9m
if short > -1e29 and limit > -1e29 and release > -1e29 and iq > -1e29 and sense_short > -1e29 and dsrc_short > -1e29 and dsrc_limit > -1e29
  let i_short_ua = short*1e6
  let i_limit_ua = limit*1e6
  let i_release_ua = release*1e6
  let short_ratio = short/limit
  let i_sense_short_ua = sense_short*1e6
  let dsrc_short_v = dsrc_short
  let dsrc_limit_v = dsrc_limit
  let iq_ua = iq*1e6
  let iref_ua = short*1e6/200
  print i_short_ua i_limit_ua i_release_ua short_ratio i_sense_short_ua dsrc_short_v dsrc_limit_v iq_ua iref_ua
else
  echo "limiter bench: a region measurement failed"
end

* held levels for the last run; a level not measured stays at 0 V, where the bank reads nothing
set held_short = 0
set held_limit = 0
if dsrc_short > -1e29 and dsrc_limit > -1e29
  set held_short = $&dsrc_short
  set held_limit = $&dsrc_limit
end

* blanking ends where the current falls halfway from six units to two
let blank_level = -1e30
if short > -1e29 and limit > -1e29
  let blank_level = (short + limit)/2
end
let vin_up = -1e30
let blank_end = -1e30
let repeat_start = -1e30
let repeat_end = -1e30
let sense_fall = -1e30
let sense_end = -1e30
meas tran vin_up when v(vin)=2.2 rise=1
meas tran blank_end when i(Vdsrc)=blank_level fall=1 td=20u
meas tran repeat_start when i(Vdsrc)=blank_level rise=1 td=1m
meas tran repeat_end when i(Vdsrc)=blank_level fall=1 td=1m
meas tran sense_fall when v(sense_h)=1 fall=1
meas tran sense_end when i(Vdsrc)=blank_level fall=1 td=72.91m
if vin_up > -1e29 and blank_end > -1e29
  let blank_power_us = (blank_end - vin_up)*1e6
  print blank_power_us
else
  echo "limiter bench: no blanking edge after the input ramp"
end
if sense_fall > -1e29 and sense_end > -1e29
  let blank_sense_us = (sense_end - sense_fall)*1e6
  print blank_sense_us
else
  echo "limiter bench: no blanking edge after SENSE_H fell"
end
if blank_end > -1e29 and repeat_start > -1e29 and repeat_end > -1e29
  let repeat_period_ms = (repeat_end - blank_end)*1e3
  let repeat_duty_pct = 100*(repeat_end - repeat_start)/(repeat_end - blank_end)
  print repeat_period_ms repeat_duty_pct
else
  echo "limiter bench: no repeated blanking while shorted"
end

* reference loop: 50 mV step on VREF in a short second run with fine steps
alterparam refstep=0.8m
reset
tran 0.05u 1m 0 0.05u
let ref_before = -1e30
let ref_peak = -1e30
let ref_after = -1e30
let ref_low = -1e30
let ref_high = -1e30
meas tran ref_before avg v(xlimiter.ref_top) from=0.75m to=0.8m
meas tran ref_peak max v(xlimiter.ref_top) from=0.8m to=0.9m
meas tran ref_after avg v(xlimiter.ref_top) from=0.95m to=1m
if ref_before > -1e29 and ref_after > -1e29
  let ref_10 = ref_before + 0.1*(ref_after - ref_before)
  let ref_90 = ref_before + 0.9*(ref_after - ref_before)
  meas tran ref_low when v(xlimiter.ref_top)=ref_10 rise=1 td=0.8m
  meas tran ref_high when v(xlimiter.ref_top)=ref_90 rise=1 td=0.8m
end
if ref_peak > -1e29 and ref_low > -1e29 and ref_high > -1e29
  let ref_overshoot_pct = 100*(ref_peak - ref_after)/(ref_after - ref_before)
  let ref_rise_us = (ref_high - ref_low)*1e6
  print ref_overshoot_pct ref_rise_us
else
  echo "limiter bench: reference step measurement failed"
end

* bank currents with DSRC held from a source at the level of each region, the driver copy cut off:
* the short-circuit pair with VOUT at 0 V before the first repeat, then all six units at the limit
alterparam refstep=1
alterparam tshort=1.2m
alterparam vshort=0
alterparam copy_r=1T
alterparam hold_r=1m
alterparam hold_short=$held_short
alterparam hold_limit=$held_limit
reset
tran 1u 1.6m
let bank_short = -1e30
let bank_limit = -1e30
meas tran bank_short avg i(Vdsrc) from=0.9m to=1m
meas tran bank_limit avg i(Vdsrc) from=1.5m to=1.6m
if bank_short > -1e29 and bank_limit > -1e29 and $held_short > 0 and $held_limit > 0
  let i_pair_ua = bank_short*1e6
  let i_bank_ua = bank_limit*1e6
  print i_pair_ua i_bank_ua
else
  echo "limiter bench: held bank measurement failed"
end
.endc
.end
