overshoot sink block bench
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_divider.spice
.include build/netlist/ldo_discharge.spice
.param offlevel=0

* supply, reference and bias
Vsupply supply 0 {vdd}
Rsupply supply vin 0.1
Cin vin 0 1u
Xbias vin 0 pb nb ldo_bias
Vrefsrc vref_src 0 1.2 ac 0
Rref vref_src vref 10k noisy=0

* output held through 1 ohm, FB from it through the divider's 225 kohm
Voutsrc vout_src 0 1.8 ac 0
Rout vout_src vout 1
Xdiv vout fb 0 ldo_divider

* sink on its own meters
Vcell vin vin_cell 0
Vsink vout vout_cell 0
Vfbpin fb fb_cell 0
Vrefpin vref vref_cell 0
Xsink vin_cell 0 vout_cell fb_cell vref_cell nb off_h ldo_discharge

* OFF_H from a level shifter, 1 kohm, asserted only in the second run
Voffsrc off_src 0 {offlevel*vdd}
Roff off_src off_h 1k

.control
set num_threads=1
save v(fb) v(vref) v(nb) i(Vcell) i(Vsink) i(Vfbpin) i(Vrefpin)

* FB from 1 % below VREF to 2.5 % above, in 0.03 mV steps of FB
dc Voutsrc 1.782 1.845 45u
let pct = 100*(v(fb)/v(vref) - 1)
let isink = i(Vsink)
let icell = i(Vcell)

let trip = -1e30
let at_10n = -1e30
let at_200u = -1e30
let i_06 = -1e30
let i_11 = -1e30
let i_15 = -1e30
let iq = -1e30
let iq_on = -1e30
let nb_reg = -1e30
meas dc trip find pct when isink=1u cross=1
meas dc at_10n find pct when isink=10n cross=1
meas dc at_200u find pct when isink=200u cross=1
meas dc i_06 find isink when pct=0.6 cross=1
meas dc i_11 find isink when pct=1.1 cross=1
meas dc i_15 find isink when pct=1.5 cross=1
meas dc iq find icell when pct=0 cross=1
meas dc iq_on find icell when pct=1.5 cross=1
meas dc nb_reg find v(nb) when pct=0 cross=1

* the sink trips at 1 uA; the bias must be up, or every figure below is void
if nb_reg > 0.3
  if trip > -1e29 and at_10n > -1e29 and at_200u > -1e29
    let trip_pct = trip
    let window_pct = at_200u - at_10n
    print trip_pct window_pct
  else
    echo "discharge bench: the sink current never crossed 10 nA, 1 uA and 200 uA"
  end
  if i_06 > -1e29 and i_11 > -1e29 and i_15 > -1e29
    let i_06_na = i_06*1e9
    let i_11_ua = i_11*1e6
    let i_15_ua = i_15*1e6
    print i_06_na i_11_ua i_15_ua
  else
    echo "discharge bench: the sweep missed 0.6, 1.1 or 1.5 % above VREF"
  end
  if iq > -1e29 and iq_on > -1e29
    let iq_ua = iq*1e6
    let iq_on_ua = iq_on*1e6
    print iq_ua iq_on_ua
  else
    echo "discharge bench: supply current not found"
  end
else
  echo "discharge bench: the bias did not start"
end

* small-signal load on FB and on VREF, sink off with FB at VREF
let fb_c = -1e30
alter Voutsrc acmag=1
ac lin 3 5k 15k
let yfb = imag(i(Vfbpin)/v(fb))/(2*pi*frequency)
meas ac fb_c find yfb at=10k
if fb_c > -1e29
  let fb_cap_ff = fb_c*1e15
  print fb_cap_ff
else
  echo "discharge bench: capacitance on FB not found"
end
let vref_c = -1e30
alter Voutsrc acmag=0
alter Vrefsrc acmag=1
ac lin 3 5k 15k
let yref = imag(i(Vrefpin)/v(vref))/(2*pi*frequency)
meas ac vref_c find yref at=10k
if vref_c > -1e29
  let vref_cap_ff = vref_c*1e15
  print vref_cap_ff
else
  echo "discharge bench: capacitance on VREF not found"
end

* OFF_H asserted from the start, FB 1.5 to 2.5 % above VREF
alterparam offlevel=1
reset
dc Voutsrc 1.827 1.845 6m
let isink_off = i(Vsink)
let pct_off = 100*(v(fb)/v(vref) - 1)
let off_max = -1e30
let off_low = -1e30
meas dc off_max max isink_off
meas dc off_low min pct_off
if off_max > -1e29 and off_low > 1.45
  let i_disabled_na = off_max*1e9
  print i_disabled_na
else
  echo "discharge bench: no run with OFF_H asserted"
end
.endc
.end
