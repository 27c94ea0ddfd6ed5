Corner crossings
================

CI runs every bench at the five locked corners. The crossings that the
specification's ranges allow and CI does not run were run once, outside CI,
on the schematic of commit 1f66e58 (estimated wire loads included), with
``signoff sim`` and a scratch configuration that held these seven corners and
the benches of ``signoff/ldo.toml``. That commit is not in the history of
this repository; it came before the loop core was drawn. The record has not
been run again on the circuit as it stands (overshoot detector, anti-windup,
overshoot sink, amplifier pair 60/6, driver gate held at VSS in PASS_OFF).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ff_hot_2v3
     - ff
     - 2.3 V
     - 105 C
     - low
   * - ss_hot_low
     - ss
     - 2.3 V
     - 105 C
     - low
   * - ss_cold_low
     - ss
     - 2.3 V
     - -40 C
     - low
   * - ff_cold_low
     - ff
     - 3.6 V
     - -40 C
     - low
   * - ff_hot_high
     - ff
     - 3.6 V
     - 105 C
     - high
   * - tt_high
     - tt
     - 3.3 V
     - 27 C
     - high
   * - tt_low
     - tt
     - 3.3 V
     - 27 C
     - low

Every block bench (divider, level shifter, DVDD detector, test mux, bias,
limiter, driver, pass, amplifier), ``bias_startup``, and the short
whole-circuit benches ``dropout``, ``limit``, ``quiescent``, ``accuracy``
(without mismatch), ``startup``, ``short_release``, ``lsense`` and
``stability`` (normal mode) ran at each crossing, 126 runs in all, each
completing. Every figure that a row holds at all corners was met. The FB and
PG-mode benches, ``modes``, ``noise``, ``psrr``, ``system``,
``supply_order``, ``overload_release`` and the 30-sample accuracy run were
not run at the crossings.

.. list-table:: Least margin at the crossings (rows held at every corner)
   :header-rows: 1

   * - Figure
     - Limit
     - Worst at the crossings
     - Crossing
   * - ``dropout.dropout_mv``
     - at most 300
     - 216
     - ff_hot_high
   * - ``limit.ilim_ma``
     - 30 to 75
     - 40.6 to 57.0
     - ff_hot_high, ss_cold_low
   * - ``limit.isc_ma``
     - at least 8
     - 16.6
     - ff_hot_high
   * - ``limit.isc_ratio``
     - at most 0.5
     - 0.412
     - ff_cold_low
   * - ``stability.pm_min_deg``
     - at least 45
     - 51.0
     - ff_cold_low
   * - ``quiescent.iq_ua`` (stretch)
     - at most 20
     - 17.4
     - ss_hot_low
   * - ``accuracy.error_pct``
     - within 0.3
     - 0.244
     - ff_hot_high
   * - ``blk_driver.shift_v``
     - 0.25 to 0.7
     - 0.254
     - ss_cold_low
   * - ``blk_pass.drop_current_ma``
     - at least 20
     - 27.3
     - ss_cold_low
   * - ``blk_ota.dc_gain_db``
     - at least 50
     - 51.3
     - ss_hot_low
   * - ``short_release.recovery_ms``
     - at most 10
     - 3.44
     - tt_high
   * - ``bias_startup.core_ua``
     - at least 0.3
     - 0.443
     - tt_high

Two block rows that the configuration holds at tt alone move with the
resistor corner and leave their windows at some crossings. They gate nothing
there and are recorded here. The bias branch current (0.45 to 0.55 uA at tt)
is 0.443 uA with high resistors and 0.70 uA at 105 C with low resistors; the
binding bias figure, the start-up core current, is at least 0.443 uA at every
crossing. The limiter's supply current (at most 0.7 uA at tt) is 0.709 to
0.726 uA with low resistors at tt, ss_cold and ff_cold, because its reference
current is VREF over a resistor.

Phase margin on the extracted core
----------------------------------

After the loop core was drawn, ``stability`` (normal mode, all twelve cases)
was run again at the seven crossings on the extracted core, from the commit
that drew it, with the same scratch configuration and the ldo_core extraction
of ``make extract``. Every case ran.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least margin (deg)
     - Its crossover (kHz)
   * - ff_hot_2v3
     - 54.9
     - 182
   * - ss_hot_low
     - 54.8
     - 0.61
   * - ss_cold_low
     - 55.1
     - 204
   * - ff_cold_low
     - 48.2
     - 239
   * - ff_hot_high
     - 48.9
     - 163
   * - tt_high
     - 50.3
     - 168
   * - tt_low
     - 52.7
     - 209

The least margin over the locked corners and the crossings was that of
ff_cold, 46.0 degrees at 20 mA with 10 mOhm, in CI. The crossings have not
been run again since the pair and R_z were changed (see the loop stability
note), nor since the detector and the sink were added; the least margin at
the locked corners is 52.2 degrees (ff_cold) in the CI run of 82f296b.

