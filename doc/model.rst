Real-number model
=================

``model/ldo_model.sv`` models the regulator for the chip's logic simulations.
It advances on its own 20 ns step and integrates the 1 uF output capacitor
with its ESR. The loop is proportional and integral, with the DC loop gain
and the dominant pole taken at no load and at 20 mA and interpolated in the
logarithm of the pass current. Dropout is a pass resistance R_on. The limiter
has its three regions: I_sc below V_TN at the output, I_lim up to |V_TP| below
the input, and released above that, with start-up blanking after power-up and
after PASS_OFF or LSENSE, and the repeat blanking while VOUT stays below V_TN.
The four test modes drive ATEST and the pass state as the test mux does, and
two enables at once are reported as an error.

Parameters
----------

Each parameter names in its comment the figure it comes from. The command
bench ``model`` (``tb/model_bench.py``) takes them at every corner from block
simulations through the corner's header and netlist, with the loop core from
its extraction:

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - ``bench/model/limiter_regions.spice``: the loop core with the bias, FB
       at 0 V so that the limiter alone sets the driver current, VOUT forced
       through 0 V, 1.4 V and up to release
     - I_sc, I_lim, V_TN, abs(V_TP), blanking time
   * - ``bench/model/loop_gain.spice``: voltage injection at the amplifier
       input at 0 and 20 mA
     - DC loop gain, dominant pole, PG level, divider, quiescent current,
       output resistance, line regulation
   * - ``bench/blocks/core_pass.spice``
     - R_on
   * - tt figures of ``blk_limiter``, ``blk_testmux`` and ``lsense``
     - repeat period and width, mux resistances, sense ratios

The bench then runs the model in Icarus on the limit test of
``bench/limit.spice`` (``tb/model_limit_tb.sv``), runs the transistor limit
test itself, and prints ``model.ilim_error_pct``, the model's I_lim and I_sc,
and the transistors' I_lim. Because the I_lim parameter comes from a deck of
the loop core that is close to the limit test, the row ``model_agreement``
mainly checks the parameter path and the model's limiter equations. The rows
``model_limit_current`` and ``model_short_circuit`` hold the model's own
currents, and ``model_short_edge`` and ``model_release_edge`` its region edges,
so that a model without foldback cannot pass. The fault
``release_switch_stuck_model`` (the release switch stuck closed, in schematic
and layout) moves the model's I_lim above 75 mA and is caught by
``model_limit_current``.

Records
-------

Records too long for CI run on the model with its tt parameters, from
``make model-foldback``, ``make model-hiccup`` and ``make model-sweeps``
(results in ``build/model/``), run on 2026-12-24 on the commit that added the
model:

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - V-I foldback at 3.3 V input, VOUT stepped from 1.8 V to 0 V and back
     - 46.76 mA at 1.4 V, 18.50 mA at 0 V (ratio 0.396); folds back at
       0.85 V going down and returns to the limit at 0.90 V going up. The
       1.8 V end point reads 41.5 mA, because it lies only 0.5 mV above the
       model's set point, where the integral path unwinds slowly.
   * - Sustained short of 200 ms
     - 51 repeat pulses, period 3.883 ms, width 0.297 ms, duty 7.65 %, the
       first 3.586 ms after the short begins. These are the tt figures of
       ``blk_limiter`` played back, not a new prediction.
   * - Load regulation, 0 to 20 mA at 3.3 V
     - 1.79946 V to 1.79668 V, 2.77 mV (0.154 %)
   * - Line regulation, 2.3 to 3.6 V at 1 mA
     - 1.79606 V to 1.80031 V, 3.27 mV/V

Limits of the model
-------------------

The repeat period and width and the sense readings use tt figures at every
corner. The model's start-up at no load after a 100 us ramp overshoots to
1.850 V, so the sweeps wait 10 ms before they read. After a 20 mA release it
shows the 3.5 % overshoot and the slow recovery through the divider that the
transistors show (see the design failure notes).
