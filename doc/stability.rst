Loop stability
==============

The loop is compensated at the amplifier output. R_z (1.05 Mohm, 35
segments of 30 um of res_high_po_0p35) in series with C_c (300 pF, 165 MIM
units) to VSS sets a zero near 500 Hz. Above the zero the amplifier is a
transconductance into R_z, about 30 dB of gain, and the 1 uF output
capacitor sets the slope through the crossover. At no load the crossover sits
at 0.4 to 0.7 kHz, just above the zero, and the margin follows from how far
above it lies. At 20 mA the crossover is 114 to 177 kHz, and the margin is
set by the phase lost above it (crossovers of the stability bench over the
five corners, CI run of 82f296b).

Phase lost at 20 mA
-------------------

This section and the cost table below record the change of the pair and
R_z (commit d3394df), made with the wiring estimate and before the detector
and the sink were in the netlist; their figures are from runs of that time
and have not been run again. At ff_cold, 20 mA and 10 mOhm the loop gain was
taken apart node by node on the extracted core with the wiring estimate. Before this change, 35 degrees
were lost in the amplifier at the 190 kHz crossover and 12 degrees on FB,
and almost nothing in the level shift, the driver or the pass gate. Three
causes share it:

- the pole of R_z with the capacitance on the amplifier output, which
  includes the driver gate, the level-shift network and the pair drains,
  because C_ls ties the driver gate to the output above 25 kHz;
- the gate-drain capacitance of the FB side of the pair, which feeds FB
  forward into the output (a right-half-plane zero) and, multiplied by the
  amplifier gain, loads FB behind the divider's 50 kohm;
- the 0.6 pF wiring estimate on FB (below).

The input pair is now 60/6 (was 120/6) and R_z is 1.05 Mohm (was 1.2 Mohm).
The narrower pair halves the overlap capacitance and stays in weak
inversion, so its transconductance and the DC gain hardly move. The shorter
R_z lowers the 20 mA crossover, raises the output pole and lowers the Miller
multiplication on FB together. It also raises the zero by 14 %, which costs
about 5 degrees at no load, so R_z is cut no further: a lower value would
move the least margin from full load to no load. The
driver degeneration R_s buys margin too, but 2.4 kohm already costs 28 mV of
dropout at ss_hot (264 mV against 236 mV) and 3.7 kohm reaches 382 mV.

Loads of the detector and the sink on FB and VREF
-------------------------------------------------

The sizes above were chosen with a wiring estimate of 0.6 pF from FB and from
VREF to VSS in ``ldo_analog_core``, standing for the overshoot detector and
the overshoot sink before they were built. With both in the netlist the
estimate is gone: the detector (an nfet 20/8 um on FB, one of 25/8 um on
VREF) is part of the drawn driver and comes with the extraction, and the sink
is a schematic whose input stacks put about 0.4 pF on each of FB and VREF,
20 fF of estimated wiring included. The least margin fell from 55.0 to 52.2
degrees at ff_cold, 20 mA, 10 mOhm (52.2 degrees in the CI run of 82f296b).

Margins on the extracted core
-----------------------------

All twelve cases of ``stability`` (loads 0 to 20 mA, 10 and 100 mOhm ESR),
the FB mode at 3.0 and 3.6 V and the six PG mode cases (1 to 20 mA) were run
at the five corners on the extraction of ``make extract``, with the detector
drawn and the sink from its schematic, in the CI run named in the README.
The rows ``phase_margin_50``, ``fb_mode_phase_margin_50`` and
``pg_mode_phase_margin_50`` hold them at 50 degrees, beside the locked 45.

.. list-table:: Least phase margin (deg)
   :header-rows: 1

   * - Corner
     - Normal
     - FB mode
     - PG mode
   * - tt
     - 54.2
     - 53.7
     - 56.9
   * - ss_cold
     - 60.2
     - 57.3
     - 55.9
   * - ss_hot
     - 53.9
     - 54.0
     - 59.8
   * - ff_cold
     - 52.2
     - 53.7
     - 52.3
   * - ff_hot
     - 54.7
     - 53.5
     - 58.9

The least margin before the change was 46.0 degrees at ff_cold, 20 mA,
10 mOhm, without the wiring estimate, and 44.1 degrees with it. No-load margins were near 59 degrees at
tt, ss_hot and ff_hot.

Cost
----

The cell outlines do not change, and the supply current does not either.
The figures below come from the block bench on the schematic and from the
regulator benches on the extracted core, before and after, both with the
wiring estimate.

.. list-table::
   :header-rows: 1

   * - Item
     - Before
     - After
   * - ldo_ota outline
     - 494.7 x 425.7 um
     - unchanged
   * - pair gate area, R_z body
     - 1,440 um2, 417 um2
     - 720 um2, 368 um2
   * - quiescent current, tt and ff_hot
     - 14.2 and 17.5 uA
     - 14.2 and 17.5 uA
   * - amplifier DC gain, ss_hot
     - 50.7 dB
     - 50.5 dB
   * - amplifier gain above the zero, ss_hot
     - 31.4 dB
     - 30.0 dB
   * - supply rejection at 1 kHz, ss_hot
     - 41.4 dB
     - 40.6 dB
   * - output noise, ss_hot
     - 30.7 uVrms
     - 32.3 uVrms
   * - output error, 3 sigma of 30 samples, ff_cold
     - 0.46 %
     - 0.50 %
   * - dropout, ss_hot
     - 236 mV
     - 238 mV
   * - dip on the 0 to 20 mA step, tt and ff_cold
     - 35.0 and 32.0 mV
     - 36.5 and 32.0 mV
   * - peak on the 20 to 0 mA step, tt and ff_cold
     - 23.8 and 21.3 mV
     - 27.0 and 23.3 mV

The load steps are those of ``system`` (1 us edges), measured from the
settled level before each step. The noise rises with the flicker noise of
the smaller pair. The supply rejection at 1 kHz falls with the gain above
the zero.
