Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Findings DR1 to DR9 come from that review, and
findings R1 to R5 from a second reading of the plan and the requirements.
Each row gives the failing case, its severity, the fix now in the design, the
row or run that covers it and its status. Rows are named as in
``signoff/ldo.toml``. Figures of DR1 to R5 are from the schematic at three
corners, as first found and fixed; findings C1 to C9 come from a review of
the first whole circuit at five corners, and their figures are from the
extracted core in the run named under that table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - At 20 mA, 10 mOhm ESR, ss_cold the crossover met a ladder of parasitic
       poles at the amplifier output and the margin fell to 10 to 30 degrees.
     - high
     - Driver degeneration R_s (2 kohm), R_z 1.5 Mohm with C_c 240 pF, level
       shift bypassed by C_ls so it adds no pole.
     - ``phase_margin`` (Tian probe, 12 cases), met at all three corners,
       least 55.6 degrees at a 209 kHz crossover (tt). Extracted core not
       drawn yet.
   * - DR2
     - The level-shift sink was fed by the amplifier output, an input offset
       of 9 to 18 mV.
     - high
     - Source and sink of R_ls are two bias units in series each, built
       alike, so the amplifier supplies no DC current.
     - ``accuracy_mismatch_free`` (within 0.3 %), met at the three corners
       when fixed; now missed at ss_hot on the extracted core (-0.312 %, CI
       run named in the README) from the anti-windup's leakage, in the open
       items.
   * - DR3
     - The tail sink left saturation at ss_cold, where the pair's body effect
       leaves 0.17 to 0.22 V on it.
     - medium
     - Tail of eight weak-inversion bias units (W/L 10 each).
     - ``amplifier_tail_headroom`` (tail current within 5 % of a saturated
       replica), met at all corners. The ff, -40 C crossing is not run yet.
   * - DR4
     - The ATEST load (22 pF, 100 Mohm) broke the loop in FB and PG modes and
       drove VOUT high in PG mode at no load.
     - high
     - 1 Mohm res_high_po in the FB and PG channels; FB and PG modes from
       3.0 V input, PG mode from 1 mA; ATEST forced to 1.2 V before FB entry.
     - ``fb_mode_phase_margin``, ``pg_mode_phase_margin``,
       ``fb_mode_entry``, ``pg_mode_accuracy``. Entering FB mode with ATEST
       at 0 V still lifts VOUT by about 4.5 %, so the procedure forces
       1.2 V first.
   * - DR5
     - Two units of five gave a short-circuit ratio of 0.51 to 0.52.
     - high
     - Six units, two of them in the short-circuit region.
     - ``short_circuit_ratio`` 0.46 at all corners, met.
   * - DR6
     - A current-sink load above I_sc holds VOUT in the short-circuit region
       at power-up or after PASS_OFF.
     - high
     - Start-up blanking of about 0.3 ms holds all six units.
     - ``startup_sink_level``, ``startup_sink_time``,
       ``pass_off_release``, met.
   * - DR7
     - Level shifters could come up set while DVDD is absent.
     - high
     - ldo_dvdd_detect clears every shifter below about V_TN, with a MIM
       kick from VIN so it also clears while the bias starts.
     - ``supply_order_enables``, ``supply_order_return``, met.
   * - DR8
     - A replica unit read a good current on a die with the release switch
       stuck closed or an open bank unit.
     - medium
     - LSENSE turns the pass off and routes DSRC to ATEST.
     - ``sense_mode_ratio``, ``sense_mode_release``; planted fault
       ``release_switch_stuck`` caught by ``limit_current``.
   * - DR9
     - A PTAT limit reference left no room for mismatch in the 30 to 75 mA
       window.
     - medium
     - VREF across 4.8 Mohm of res_high_po in a small loop; the unit current
       moves 0.93x to 1.08x over corners.
     - ``make limit-mismatch`` (30 samples, three corners), recorded in the
       limit mismatch record.
   * - R1
     - Blanking timed from bias start ends before a slow input ramp can
       power a 20 mA sink, so the limiter folds back for good.
     - high
     - The timer is held until the VIN detector (2.0 V tt, 2.2 V ss_cold)
       and the VREF detector agree, and re-armed when either falls.
     - ``startup_late_reference`` (10 ms ramp, VREF 2 ms late, 20 mA
       sink), met.
   * - R2
     - After a momentary short a 20 mA sink holds the rail at 0 V.
     - high
     - While VOUT stays below V_TN the blanking repeats, on the repeat
       timer from the bias (C8). The short-circuit selection is switched at
       the unit drains, so the large bank gate line is never recharged.
     - ``short_release_recovery`` and ``short_release_time``.
   * - R3
     - The release reading of the sense procedure put about 3 V on the 1.8 V
       rail.
     - high
     - The release reading is taken at 2.3 V input with VOUT at 1.8 V.
     - ``sense_mode_rail`` (VOUT at most 1.98 V), met.
   * - R4
     - With DVDD taken from VOUT, LSENSE and PASS_OFF cancel themselves.
     - medium
     - DVDD is a separate pin held by the tester in LSENSE and PASS_OFF; it
       may be joined to VOUT only outside the chip.
     - The sense bench reads two units with VOUT at 0 V and the pass off;
       the modes bench holds PASS_OFF with VOUT at 0 V.
   * - R5
     - The loop core is never assembled, so its wiring and metal drop escape
       LVS and extraction.
     - medium
     - ``ldo_core`` places and wires the four drawn leaves; the VIN and VOUT
       buses add about 1.4 mV at 20 mA (Drawn loop core, section Metal drop).
     - ``signoff/ldo_core.toml``: DRC, LVS and extraction of the five cells,
       row ``core_pass_current``; every bench of ``signoff/ldo.toml`` runs on
       the extracted core. Met.

Review of the first whole circuit
---------------------------------

Findings C1 to C9 come from a review of the whole circuit on the schematic
at five corners. Figures in the last column are from the extracted loop
core, in the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - C1
     - Dropout 348 mV at ss, 105 C, 2.3 V, resistors high, although the pass
       array carries 40 mA with its gate at 0.6 V there.
     - high
     - Driver 60/1 (was 30/1) and R_ls 1.4 Mohm, so the shift is 0.26 V at
       ss_cold and 0.45 V at ss_hot; the 20 mA margin kept by R_z 1.2 Mohm
       with C_c 300 pF.
     - ``dropout`` at the new corner ss_hot: 247 mV, met.
       ``core_pass_current`` holds the drawn pass with its metal.
   * - C2
     - The stability bench stopped with "timestep too small" at ff, -40 C,
       3.6 V.
     - high
     - Power-up transient for the operating point with 5 us steps (was
       20 us); every case runs.
     - ``phase_margin`` at ff_cold: 52.2 degrees, the least of the five
       corners, met; ``fb_mode_phase_margin`` at least 53.5 degrees (ff_hot,
       3.0 V) and ``pg_mode_phase_margin`` 52.3 degrees (ff_cold, 3.6 V),
       met (pair 60/6, R_z 1.05 Mohm, see the loop stability note).
   * - C3
     - Short-circuit ratio 0.491 at ff_cold with no mismatch.
     - medium
     - Short-circuit pair of 100 fingers each (200 of 720), so the nominal
       ratio is near 0.4.
     - ``short_circuit_ratio`` 0.429 at ff_cold, met;
       ``limiter_unit_ratio`` 0.278 at tt; the limit mismatch record.
   * - C4
     - The limit mismatch record sampled at the corner's own supply, not at
       3.3 V.
     - high
     - ``make limit-mismatch`` samples at 3.3 V input at all five corners
       and writes every sample into the record.
     - The limit mismatch record: 150 samples on the extracted core, none
       outside the window (I_lim 37.6 to 54.2 mA, I_sc at least 14.4 mA,
       ratio at most 0.443). Met.
   * - C5
     - The amplifier winds up while the limit holds, so the output peaks
       4 % high when a short or overload is removed.
     - high
     - Clamp NMOS (2/1) from the amplifier output to VSS, gate on DSRC.
     - ``short_removed_peak``, ``short_removed_settling``,
       ``overload_removed_peak``, ``overload_removed_settling``: missed
       (3.7 %, 3.5 %, 4.1 % and 3.9 % at ff_hot), three attempts recorded in
       the design failure notes, listed in the open items.
   * - C6
     - No wire load on the amplifier output, and the level-shift bypass
       pole and zero at the 20 mA crossover.
     - high
     - C_ls 4.6 pF, so its pair sits near 25 kHz, a decade below the
       crossover; estimated wire loads until the core was drawn, now the
       extraction.
     - ``phase_margin`` and ``phase_margin_50`` on the extracted core at
       all five corners, least 52.2 degrees (ff_cold), met.
   * - C7
     - The limiter's reference loop had no row and its block bench an old
       driver.
     - medium
     - The block bench drives DSRC with today's driver (60/1, 7.5 um of
       res_high_po_1p41).
     - ``limiter_reference_step`` (overshoot after a 50 mV step on VREF) at
       all five corners: 0 %, met.
   * - C8
     - The short-release row passed by waiting up to 58 ms for the repeat
       blanking.
     - medium
     - Repeat timer from the bias (a PMOS stack on PB charging a MIM), so
       the period follows the bias ratio; the bench prints the recovery
       time.
     - ``short_release_time``: at most 4.3 ms (ss_cold), met;
       ``short_release_recovery`` met.
   * - C9
     - The 90 ohm start-up had no level check; the limit bench forced VOUT
       with VIN at 0.
     - low
     - ``startup`` prints the final output; the limit bench forces VOUT
       only from 0.2 ms, after the input is up.
     - ``startup_level`` 1.790 V at least (ss_hot), met.

Review of the drawn core and of the plan for the second release
---------------------------------------------------------------

Findings E1, E2 and E4 come from a review of the drawn core, the model and
the controller on the extracted core at five corners, E5 from a run of
PASS_OFF with the output held, and P1 to P4 from a review of the plan for
the second release. E3, the controller's power-on
clear, is not built yet and stands in the open items. Figures in the last
column are from the extracted loop core at the five corners, with the sink
from its schematic, in the CI run named in the README; the mismatch figures
are from the release mismatch record.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - E1
     - After a short or an overload ends at no load the output peaked 3.7
       to 4.1 % high at ff_hot and was still 3.5 to 3.9 % high 0.5 ms
       later, discharged only by the divider.
     - high
     - Overshoot detector in the driver pulling PG to VIN about 1 % above
       VREF, anti-windup on the amplifier output, and the overshoot sink
       ldo_discharge; all three off in regulation.
     - ``short_removed_peak`` 1.87 % (ff_hot), ``short_removed_settling``
       1.08 % (ff_hot), ``overload_removed_peak`` 2.49 % (ss_cold),
       ``overload_removed_settling`` 1.39 % (ff_cold), met at all five
       corners;
       ``sink_off_no_load`` and ``sink_off_1ma`` 0.16 nA at most, met.
       Planted fault ``detector_inputs_swapped`` caught by
       ``short_removed_settling``.
   * - E2
     - The model's limit current was taken from a deck that is the limit
       test itself, so its agreement row could not fail.
     - medium
     - I_LIMIT and I_SHORT from the limiter and pass leaf benches (bank and
       pair currents at held DSRC levels, mirror ratios at 1.4 V and 0 V
       out); the region deck gives edges and blanking only.
     - ``model_agreement`` 4.1 to 6.2 % at the five corners, met against
       10 %; the model fault is still caught by ``model_limit_current``.
       The parameter path is in the model notes.
   * - E4
     - One degree of phase margin left at ff_cold, 20 mA, 10 mOhm on the
       extracted core (46.0 degrees against 45).
     - medium
     - Amplifier pair 60/6 (was 120/6) and R_z 1.05 Mohm (was 1.2 Mohm),
       see the loop stability note.
     - ``phase_margin_50``, ``fb_mode_phase_margin_50`` and
       ``pg_mode_phase_margin_50``: least 52.2 degrees (ff_cold), met at
       all five corners with the detector drawn and the sink in the netlist.
   * - E5
     - PASS_OFF left the driver in the loop: with VOUT held at 1.5 V the
       pass carried 10.6 mA (ss_cold).
     - high
     - M41 holds the driver gate at VSS in PASS_OFF.
     - ``pass_off_held_output`` at most 0.0066 uA, met.
   * - P1
     - At the highest limit the output rises about 54 mV/us, so each
       microsecond before the pass stops costs 3 %.
     - high
     - Detector with a 0.5 uA tail and 2 uA more while the limit holds and
       about 20 us after; anti-windup holds the amplifier output near the
       limit level.
     - ``short_removed_peak_budget`` and ``overload_removed_peak_budget``
       (2.5 %): 1.87 % (ff_hot) and 2.495 % (ss_cold), met; at ss_cold the
       overload sits in the release region and the detector runs without its
       boost. The plan's timings are
       not reached: at ff_hot after an overload the detector pulled PG
       within 0.4 V of VIN 0.85 us after FB passed 1 %, and 1.7 us after
       VOUT crossed 1.8 V, against 0.5 and 0.7 us (one run with 50 ns steps
       at ff_hot process and temperature and 3.3 V input, on an earlier
       detector with a 12 nA tail and a 4/2 mirror). The peak budget they serve is met.
   * - P2
     - The datasheet's limit equations assumed six equal units, while the
       bank is a pair of 200 fingers and four units of 130.
     - high
     - I_lim = N_lim I_bank and I_sc = N_sc I_pair, each current from the
       limiter leaf bench.
     - ``model_agreement`` as E2; the datasheet gives the bank as built.
   * - P3
     - Holding the pass off winds the amplifier up, so the output overshoots
       when PASS_OFF is released.
     - medium
     - The anti-windup also acts while LSENSE holds the pass off with DSRC
       forced; PASS_OFF holds the driver gate at VSS (E5), so the amplifier
       output rests on R_ls.
     - ``pass_off_removed_peak`` 0.43 % and ``pass_off_removed_settling``
       0.42 % (ff_hot), met at all five corners. TSD_TEST is not built.
   * - P4
     - The sink's trip, window and offset had to fit between the no-load
       output (0.37 % high at ff_hot) and the 2 % settling bound.
     - medium
     - Trip near 1 % (0.92 to 1.04 % over the corners), window under
       0.003 %, sigma 0.071 % of offset at tt.
     - ``sink_trip``, ``sink_window``, ``sink_trip_mismatch``,
       ``sink_current_trip``, ``sink_current_high``, ``sink_current_off``,
       ``sink_supply_current``, met. The release mismatch record (30
       samples at ff_hot, taken on an earlier driver, as that record
       states): every sample meets the release rows of the
       specification; two exceed the 2.5 % peak budget (2.51 and 2.63 %) and
       four draw 20.33 to 20.80 uA at no load against the 20 uA stretch row.
