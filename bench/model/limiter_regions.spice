model parameters: foldback region edges of the loop core, output held, amplifier driven to its top
.include bench/leaves.spice
.param vdd=3.3

* supply and reference as on the board, bias from the real generator
Vsupply supply 0 pwl(0 0 100u {vdd})
Rsupply supply vin 0.1
Cinput vin 0 1u
Vreference refsource 0 1.2
Rreference refsource vref 10k noisy=0
xbias vin 0 pb nb ldo_bias

* FB held at 0 V, so the amplifier sits at its top and the limiter alone sets the driver current
Vfb fb 0 0
Voff off 0 0
xcore vin 0 vref fb vout pb nb off off pg dsrc ldo_core

* output: 0 V through power-up (blanking, then the short region), ramp to 1.4 V (V_TN), hold (limit),
* ramp to 3.1 V (release at VIN - |V_TP|)
Vforce force 0 pwl(0 0 0.8m 0 1.1m 1.4 1.4m 1.4 1.9m 3.1)
Rforce force vout 0.1

.control
set num_threads=1
save v(vout) v(vin) i(Vforce)
tran 1u 1.9m

let short = -1e30
let limit = -1e30
meas tran short avg i(Vforce) from=0.6m to=0.8m
meas tran limit avg i(Vforce) from=1.3m to=1.4m
if short < 0 or limit < 0
  echo "error: region current not measured"
  quit 1
end

* region edges where the forced current crosses between the region levels; an edge that is not
* crossed is left unprinted, and the bench decides whether the region is absent. The region
* currents are the limit test's own, so they are never printed.
let tn_level = (short + limit)/2
let tp_level = 1.5*limit
let blank_level = 2*short
let vtn = -1e30
let tp_vout = -1e30
let tp_vin = -1e30
let blank_end = -1e30
let detect = -1e30
meas tran vtn find v(vout) when i(Vforce)=tn_level rise=1 td=0.8m
meas tran tp_vout find v(vout) when i(Vforce)=tp_level rise=1 td=1.4m
meas tran tp_vin find v(vin) when i(Vforce)=tp_level rise=1 td=1.4m
meas tran blank_end when i(Vforce)=blank_level fall=1 td=0.1m
if vtn > -1e29
  let vtn_v = vtn
  print vtn_v
end
if tp_vout > -1e29 and tp_vin > -1e29
  let vtp_v = tp_vin - tp_vout
  print vtp_v

  * blanking counted from the input crossing VREF plus |V_TP|, the level of the limiter's input detector
  let detect_level = 1.2 + vtp_v
  meas tran detect when v(vin)=detect_level rise=1
  if detect > -1e29 and blank_end > -1e29
    let blank_us = (blank_end - detect)*1e6
    print blank_us
  end
end
.endc
.end
