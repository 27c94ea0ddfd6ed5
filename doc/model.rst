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

Each parameter names in its comment the bench and figure it comes from. The
command bench ``model`` (``tb/model_bench.py``) takes them at every corner
through the corner's header, the leaf benches on the schematics of their
leaves and the decks of the loop core on its extraction:

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
     - Parameters
   * - ``bench/blocks/limiter.spice``, the limiter leaf with a copy of the
       driver on DSRC, then DSRC held at the level of each region
     - ``i_bank_ua``, ``i_pair_ua``
     - I_bank, I_pair
   * - ``bench/blocks/pass.spice``, the pass leaf at 3.3 V input with the
       mirror finger fed at the driver current of each region
     - ``mirror_ratio_limit``, ``mirror_ratio_short``
     - N_lim, N_sc
   * - ``bench/model/limiter_regions.spice``: the loop core with the bias, FB
       at 0 V so that the limiter alone sets the driver current, VOUT forced
       through 0 V, 1.4 V and up to release
     - ``vtn_v``, ``vtp_v``, ``blank_us``
     - V_TN, abs(V_TP), blanking time
   * - ``bench/model/loop_gain.spice``: voltage injection at the amplifier
       input at 0 and 20 mA
     - ``loop_gain_0_db`` and others
     - DC loop gain, dominant pole, PG level, divider, quiescent current,
       output resistance, line regulation
   * - ``bench/blocks/core_pass.spice``
     - ``drop_current_ma``
     - R_on
   * - tt figures of ``blk_limiter``, ``blk_testmux`` and ``lsense``
     - as named in the model
     - repeat period and width, mux resistances, sense ratios

Limit currents
~~~~~~~~~~~~~~

The sink bank has 720 fingers: the short-circuit pair of 200 (two units of
100) and four units of 130. The model takes

.. code-block:: text

   I_LIMIT = N_lim I_bank
   I_SHORT = N_sc I_pair

The limiter bench first runs with the copy of the driver on DSRC and reads
the DSRC level in the constant-limit region (VOUT at 1.4 V) and in the
short-circuit region (VOUT at 0.3 V), as ``dsrc_limit_v`` and
``dsrc_short_v``. Its last run cuts
the driver copy off and holds DSRC at those levels from a source, and reads
the current of all six units with VOUT at 1.4 V (I_bank) and of the pair
alone with VOUT at 0 V before the first repeat (I_pair). The model bench then
runs the pass bench with its mirror finger fed at I_bank and the output at
1.4 V, and at I_pair with the output at 0 V, and reads the pass-to-mirror
current ratios. Both exceed the finger ratio of 240 because the pass fingers
have 1.9 V and 3.3 V across them against the diode finger's gate voltage.

The region deck holds the output and reads the pass current, which is the
limit test itself, so it gives only the region edges and the blanking time.
No current of the loop core or of the limit test reaches a parameter.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench then runs the model in Icarus on the limit test of
``bench/limit.spice`` (``tb/model_limit_tb.sv``), runs the transistor limit
test itself on the extracted core, and prints ``model.ilim_error_pct`` with
the model's I_lim and I_sc and those of the transistors. The row
``model_agreement`` allows 10 %. The rows ``model_limit_current`` and
``model_short_circuit`` hold the model's own currents, and
``model_short_edge`` and ``model_release_edge`` its region edges, so that a
model without foldback cannot pass. The fault ``release_switch_stuck_model``
(the release switch stuck closed, in schematic and layout) shorts DSRC in the
limiter bench, so the held bank reads the whole driver copy (756 uA at tt)
and the model's I_lim reaches 154 to 200 mA at the five corners, which
``model_limit_current`` catches.

The figures below are from the ``model`` bench in the CI run of 82f296b. The
model reads 4.1 to 6.2 % above the extracted core at every corner; its own
currents are those of commit aaac3e9, where it read 2.2 to 2.3 % above the
extracted core of that commit; the transistors' limit has fallen since, from
46.77 to 45.57 mA at tt. Note
that the leaf benches simulate the schematics of the limiter and the pass
array around a copy of the driver with its gate at VIN, while the limit test
simulates the extracted core with the amplifier driving the gate.

.. list-table:: Limit currents at 3.3 V input
   :header-rows: 1

   * - Corner
     - I_bank (uA)
     - I_pair (uA)
     - N_lim
     - N_sc
     - I_lim model (mA)
     - I_lim transistors (mA)
     - Error (%)
     - I_sc model (mA)
     - I_sc transistors (mA)
   * - tt
     - 181.3
     - 50.53
     - 263.7
     - 373.5
     - 47.81
     - 45.57
     - 4.93
     - 18.87
     - 18.10
   * - ss_cold
     - 169.1
     - 47.13
     - 257.9
     - 363.0
     - 43.60
     - 41.05
     - 6.21
     - 17.11
     - 16.25
   * - ss_hot
     - 157.5
     - 43.89
     - 264.8
     - 362.1
     - 41.70
     - 39.56
     - 5.43
     - 15.89
     - 15.17
   * - ff_cold
     - 158.6
     - 44.18
     - 268.7
     - 410.5
     - 42.60
     - 40.85
     - 4.27
     - 18.14
     - 17.51
   * - ff_hot
     - 196.8
     - 54.85
     - 271.4
     - 389.7
     - 53.41
     - 51.29
     - 4.13
     - 21.38
     - 20.64

Records
-------

Records too long for CI run on the model with its tt parameters, from
``make model-foldback``, ``make model-hiccup`` and ``make model-sweeps``
(results in ``build/model/``), run on 2026-12-24 on commit aaac3e9, whose tt
limit currents come from the leaf benches. The model and its record benches
have not changed since:

.. list-table::
   :header-rows: 1

   * - Record
     - Result
   * - V-I foldback at 3.3 V input, VOUT stepped from 1.8 V to 0 V and back
     - 47.81 mA at 1.4 V, 18.87 mA at 0 V (ratio 0.395); folds back at
       0.85 V going down and returns to the limit at 0.90 V going up. The
       1.8 V end point reads 42.6 mA, because it lies only 0.5 mV above the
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
transistors showed before the overshoot detector, anti-windup and sink were
added (see the design failure notes); the model has none of the three.
