# Micro-power 1.8 V low-dropout regulator on SKY130

A 1.8 V linear regulator for the always-on rail of a power-management chip. It
runs from 2.3 to 3.6 V on the kit's 5 V devices, is stable with 1 uF off chip
(10 to 100 mOhm ESR), draws about 15 uA with no load, and protects itself with
a three-region foldback limiter: a short-circuit current below V_TN at the
output, a constant limit of 30 to 75 mA up to one PMOS threshold below the
input, and a released pass device near dropout. The limiter draws 0.6 uA.
After a short, an overload or a pass-off ends at no load, an overshoot
detector, anti-windup on the amplifier and an overshoot sink, all off in
regulation, bring the output back within 2 % in half a millisecond. A
sense mode lets a production tester read the limiter at tens to hundreds of
microamps through the ATEST pad.

The whole regulator exists as transistors (xschem leaf cells and a SPICE level
above them), and its loop core (amplifier, driver, limiter and pass array) is
drawn in Magic, clean in DRC and LVS, and simulated from its extraction in
every bench. A real-number SystemVerilog model (model/ldo_model.sv) takes its
parameters from block simulations at each corner, and the test controller
(rtl/ldo_testctl.sv) on the DVDD rail goes through the stock OpenROAD flow for
sky130hd. doc/datasheet.rst is the datasheet, with the tester procedure.

## Block diagram

```
 VREF ──►(+)                                         VIN
        ldo_ota ──┬──► ldo_driver (R_ls, driver, R_s) ── PG ──► ldo_pass ──► VOUT ──┬── 1 uF + ESR
 FB ───►(-)       │                  │ DSRC                                   │    └── load
            R_z + C_c                 ▼                                       ldo_divider ── FB
 ldo_bias ──► NB, PB          ldo_limiter (VOUT, VIN, VREF): six-unit bank, release switch, blanking
 FB, VREF ──► overshoot detector in ldo_driver ──► PG to VIN      FB, VREF ──► ldo_discharge ──► sink on VOUT
 FB, PG, DSRC ──► ldo_testmux ──► ATEST
 EN_FB, EN_PG, EN_SENSE, PASS_OFF (DVDD) ──► ldo_levelshift x4 ◄── ldo_dvdd_detect (clear while DVDD is absent)
```

| Cell | Source | Content |
|---|---|---|
| ldo_bias | xschem/ldo_bias.sch | weak-inversion beta multiplier, 0.5 uA a branch at tt, DC start-up |
| ldo_ota | xschem/ldo_ota.sch | NMOS-input 5T amplifier, 4 uA tail, R_z 1.05 Mohm and C_c 300 pF |
| ldo_driver | xschem/ldo_driver.sch | PTAT level shift (R_ls 1.4 Mohm, C_ls 4.6 pF) between matched source and sink, NMOS driver 60/1 with R_s 2 kohm, pass-off switches (PG to VIN, driver gate to VSS), overshoot detector (FB against VREF, PG to VIN), anti-windup on the amplifier output |
| ldo_pass | xschem/ldo_pass.sch | 240 fingers of 20 um at L = 0.5 um, mirror finger (N = 240), dummies |
| ldo_divider | xschem/ldo_divider.sch | nine 25 kohm res_high_po units, 3 over 6 |
| ldo_limiter | xschem/ldo_limiter.sch | region sense, six-unit bank switched at the drains (short-circuit pair of 200 of 720 fingers), release switch, flat reference (VREF over 4.8 Mohm), start-up blanking and a repeat timer from the bias |
| ldo_discharge | xschem/ldo_discharge.sch | overshoot sink: comparator of FB against VREF with a resistor-ratio trip about 1 % above VREF, 0.5 to 2.8 mA from VOUT above it, OFF_H to hold it off, under 0.3 uA from VIN (doc/discharge.rst) |
| ldo_levelshift | xschem/ldo_levelshift.sch | DVDD to VIN latch shifter with clear |
| ldo_dvdd_detect | xschem/ldo_dvdd_detect.sch | clears the shifters while DVDD is absent |
| ldo_testmux | xschem/ldo_testmux.sch | three 5 V transmission gates to ATEST, 1 Mohm in the FB and PG channels |
| ldo_core | spice/ldo_core.spice, drawn by layout/ldo_core.tcl | the loop core: amplifier, driver, limiter and pass array |
| ldo_analog | spice/ldo_analog.spice | the blocks connected, mode enables as DVDD-level inputs, the sink held off in LSENSE |
| ldo_testctl | rtl/ldo_testctl.sv, flow/ | serial test controller on DVDD: 16-bit frame, key 0xA5C, one mode at a time |
| ldo_model | model/ldo_model.sv | real-number model of the regulator for logic simulation |

Ports of ldo_analog: VIN, VOUT, VSS, VREF (1.2 V), DVDD (1.62 to 1.98 V, a
separate pin, held by the tester in the sense and pass-off modes), EN_FB,
EN_PG, EN_SENSE, PASS_OFF (DVDD level) and ATEST.

## Drawn loop core

The amplifier, driver, limiter and pass array are drawn as Magic Tcl scripts
in layout/ with the kit's device generators, and ldo_core places and wires
them (517 x 942 um, most of it the 300 pF compensation capacitor and the
limiter's sink bank). `make layout` builds the GDS into build/layout/, `make
extract` the extraction that every bench of signoff/ldo.toml simulates in
place of the four schematics. signoff/ldo_core.toml checks the five cells in
the kit's KLayout DRC deck and Magic's rules, LVS against the schematics, the
extraction, and the row core_pass_current on the drawn core alone. The VIN
and VOUT metal adds about 1.4 mV at 20 mA. doc/layout.rst gives the matching
drawn in each cell.

![ldo_core layout](doc/ldo_core_layout.png)

The picture is from the layout (build/layout/ldo_core.gds, `make layout-png`).

## Results

Figures are from the CI run (`bash .ci/run` on a clean clone, `make test`) of
commit 82f296b "Driver: PASS_OFF holds the driver gate DG at VSS as LSENSE
does ..." on 2026-12-25. Each gives the worst of the five corners:
tt (3.3 V, 27 C),
ss_cold (2.3 V, -40 C), ss_hot (2.3 V, 105 C), ff_cold (3.6 V, -40 C), with
resistors and capacitors high, and ff_hot (3.6 V, 105 C, low). Source says
what was simulated: "extracted core" is the whole regulator with the loop core
from its extraction and the bias, divider, level shifters, DVDD detector, test
mux and overshoot sink from their schematics; "drawn core" is the extracted
loop core alone.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| dropout at 20 mA | at most 300 mV | 247 mV | ss_hot | extracted core | bench/dropout.spice |
| constant limit current, 1.4 V out, 3.3 V in | 30 to 75 mA | 39.6 to 51.3 mA | ss_hot, ff_hot | extracted core | bench/limit.spice |
| short-circuit current, 0 V out | at least 8 mA | 15.2 mA | ss_hot | extracted core | bench/limit.spice |
| short-circuit ratio | at most 0.5 | 0.429 | ff_cold | extracted core | bench/limit.spice |
| phase margin, 0 to 20 mA, 10 and 100 mOhm | at least 45 deg | 52.2 deg | ff_cold | extracted core | bench/stability.spice |
| output noise, 10 Hz to 100 kHz, 10 mA | at most 120 uVrms | 34.1 uVrms | ss_hot | extracted core | bench/noise.spice |
| output error at 1 mA, 3 sigma of 30 samples | within 1.5 % | -0.90 % | ss_hot | extracted core | bench/accuracy.spice |
| output error at 1 mA, no mismatch | within 0.3 % | -0.312 %, missed | ss_hot | extracted core | bench/accuracy.spice |
| quiescent current, no load | at most 40 uA (tt) | 15.5 uA | tt | extracted core | bench/quiescent.spice |
| quiescent current at every corner (stretch) | at most 20 uA | 19.2 uA | ff_hot | extracted core | bench/quiescent.spice |
| PSRR at 1 kHz, 10 mA (stretch) | at least 50 dB | 36.6 dB, missed | ss_hot | extracted core | bench/psrr.spice |
| regulation at tt | at most 2 % | 0.30 % | tt | extracted core | bench/system.spice |
| regulation at every corner | at most 3 % | 0.57 % | ss_hot | extracted core | bench/system.spice |
| start-up, 1 ms ramp, 90 ohm | at most 1000 us | 49.5 us (output 1.790 V at least) | ss_cold | extracted core | bench/startup.spice |
| bias core current after 10 us and 10 ms ramps | at least 0.3 uA | 0.352 uA | ss_cold | extracted core | bench/bias_startup.spice |
| pass current of the drawn core at the dropout point | at least 20 mA | 27.6 mA | ss_cold | drawn core | bench/blocks/core_pass.spice |
| phase margin in FB and PG modes | at least 45 deg | 53.5 (ff_hot) and 52.3 deg (ff_cold) | ff_hot, ff_cold | extracted core | bench/stability.spice |
| pass current in PASS_OFF, output held at 1.8 and 1.5 V | at most 1 uA | 0.0066 uA | ff_hot | extracted core | bench/pass_off_hold.spice |
| model against transistors, constant limit | at most 10 % | 6.2 % | ss_cold | model | tb/model_bench.py |
| controller bench failures | 0 | 0 | tt | logic | tb/controller_bench.sh |
| controller outputs unknown after reset | 0 | 0 | tt | logic | tb/controller_reset.sh |
| controller route violations | 0 | 0 | tt | logic | flow/run.sh |
| controller setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 14.66 and 0.30 ns | tt | logic | flow/run.sh |

The project's own rows (blocks, review findings, test modes, supply order,
sense mode, short release, recovery after a short, an overload or PASS_OFF,
the overshoot sink, drawn core, the model's own currents and region edges,
the foldback curve's limit point) are in signoff/ldo.toml and
signoff/ldo_core.toml. The model's own I_lim is 41.7 to 53.4 mA and its I_sc
at least 15.9 mA. That run misses one binding row, the output error without
mismatch at ss_hot (-0.312 % against 0.3 %), and the PSRR stretch row, which
gates nothing; both stand in the open items. doc/datasheet.rst lists every
row with its worst figure from the same run. The block benches of the
amplifier, driver, pass array, limiter and sink simulate the schematics of
those leaves; every whole-circuit bench simulates the extracted core with the
other blocks from their schematics. The 30-sample mismatch run of the limit
bench is recorded in doc/limit_mismatch.rst.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy,
were all caught in that run: the short-circuit selection enabling three units
(row short_circuit_ratio), the release switch stuck closed (limit_current, and
model_limit_current through the model's parameters), the overshoot detector's
inputs swapped (short_removed_settling), the amplifier inputs swapped in the
core's layout (LVS in signoff/ldo_core.toml), and the unlock key compared on
the wrong bits (controller_bench).

## Commands

```
make system     # the whole regulator at tt: start-up, load steps 0 to 20 mA, input steps; prints its figures
make flow       # the controller through the OpenROAD flow, slow and fast corners, in build/flow
make plots      # datasheet curves from the last sign-off run, in build/plots
make test       # netlists, layouts and extraction, unit tests,
                # then signoff run signoff/ldo_core.toml and signoff/ldo.toml, and the open items
```

`make limit-mismatch` runs the 30-sample limit record at five corners on the
extracted core, and `make release-mismatch` the 30-sample record of the
quiescent and release benches at ff_hot (doc/release_mismatch.rst). `make model-foldback`, `make model-hiccup` and `make
model-sweeps` run the records on the model (doc/model.rst). `make
datasheet-table RUN=NAME` and `make datasheet-figures RUN=NAME` write the
datasheet's table and curves from the last sign-off run. `bash .ci/run` is what CI runs; it calls `make test`, and
took 2089 s on 8 cores for the run above. doc/datasheet.rst holds every row
with its worst figure, corner, source and run, and the main curves.

## Required tools

signoff is required: it checks the drawn core's DRC, LVS and extraction, runs
every bench at the five corners with fixed-seed mismatch where a row asks for
it, and judges each figure against the locked limits in
signoff/ldo.limits.toml. Only its last line, SIGNOFF PASS, is signed off;
`make test` runs it on signoff/ldo_core.toml and on signoff/ldo.toml, and
each gives its own last line. SIGNOFF OPEN means every failing item stands in
signoff/pending. Also needed: ngspice 45, xschem, Magic, Icarus Verilog 13,
Yosys with read_slang, OpenROAD with its stock flow in $FLOW_HOME, GNU make,
Python 3 with matplotlib (Debian's python3-matplotlib, which .ci/run installs
when it is missing), the sky130A PDK under $PDK_ROOT, and for the layout
picture a Python with the klayout module ($PYTHON_EXE).

## Open items

signoff/pending holds the two rows not met: accuracy_mismatch_free, the
output error at 1 mA without mismatch, missed at -0.312 % at ss_hot against
0.3 % (the anti-windup pair's leakage at 105 C, see the design failure
notes), and the PSRR stretch row, missed at 36.6 dB at ss_hot against 50 dB,
which gates nothing. It also holds the parts of the specification not built
yet: the thermal shutdown leaf with its test mode, the controller's power-on
clear, and the drawing of the remaining leaves and of ldo_analog. Until then
the overshoot sink runs from its schematic with estimated wire loads. The
release mismatch record was taken on an earlier driver and has not been
renewed. Every leaf schematic is kept by hand in xschem; in ldo_bias,
ldo_limiter and ldo_discharge, first drawn by scripts, the repeated units
(bank and string devices) still stand as single instances, not yet as vector
instances.

## Documents

doc/design_review.rst holds the review findings and their coverage,
doc/failures.rst the design failures met while building, doc/layout.rst the
drawn loop core, doc/crossings.rst the corner crossings run outside CI,
doc/limit_mismatch.rst the limit mismatch record, doc/release_mismatch.rst the
release mismatch record, doc/stability.rst the loop stability, doc/discharge.rst
the overshoot sink, doc/model.rst the real-number model and its records, and
doc/datasheet.rst the datasheet.
