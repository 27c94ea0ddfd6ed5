LDO 1.8 V micro-power regulator
===============================

The regulator holds a 1.8 V always-on rail from a 2.3 to 3.6 V input with a
1 uF capacitor off chip. An NMOS-input five-transistor amplifier compares the
divided output (FB) with the 1.2 V reference and drives an NMOS common-source
stage. Its load is a diode-connected finger of the PMOS pass array of 240
fingers, so the pass current follows the driver current at about that ratio
and the pass gate (PG) swings from near VIN to near ground. A three-region foldback limiter in the
source of the driver (node DSRC) caps the driver current, and with it the
pass current. A transmission-gate mux routes FB, PG or DSRC to the ATEST pad,
and a controller on the 1.8 V logic rail (DVDD) selects the test mode from a
serial key. Every device on VIN is a 5 V device of the SKY130 kit.

Features
--------

- 1.8 V output from 2.3 to 3.6 V input, loads from 0 to 20 mA.
- Stable with 1 uF and 10 to 100 mOhm ESR, no other compensation on the
  board.
- Three-region foldback limit: a short-circuit current below V_TN at the
  output, a constant limit of 30 to 75 mA up to one PMOS threshold below the
  input, and a released pass device near dropout.
- Quiescent current of at most 40 uA at the typical corner, of which the
  limiter takes at most 0.7 uA.
- Four test modes behind a 12-bit unlock key: FB or PG on ATEST, the limiter's
  sink bank on ATEST (LSENSE), and the pass device held off (PASS_OFF).
- The mode enables are cleared while DVDD is absent, so the regulator starts
  and stays in normal operation in any supply order.
- The output returns within 2 % by 0.5 ms after a short, an overload or
  PASS_OFF ends at no load, with an overshoot detector, anti-windup and an
  overshoot sink that are off in regulation.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 54

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 2.3 to 3.6 V
     - Input, source of the pass array.
   * - VOUT
     - output
     - 1.8 V
     - Regulated rail. 1 uF with 10 to 100 mOhm ESR on the board.
   * - VSS
     - ground
     - 0 V
     -
   * - VREF
     - input
     - 1.2 V
     - Reference, from a noiseless source with 10 kohm output resistance.
   * - DVDD
     - supply
     - 1.62 to 1.98 V
     - Logic rail of the controller and low side of the level shifters.
   * - RST_N
     - input
     - DVDD
     - Controller reset, active low, asserted asynchronously.
   * - TM_CLK
     - input
     - DVDD
     - Serial test clock, 20 MHz at most.
   * - TM_DIN
     - input
     - DVDD
     - Serial test data, sampled on the rising edge of TM_CLK.
   * - TM_CSN
     - input
     - DVDD
     - Frame select, active low. The mode is set when it rises.
   * - ATEST
     - analog
     - 0 V to VIN
     - Test pad, 2 pF. Open in normal operation.

Block diagram
-------------

::

   VREF ──►(+)                                          VIN
          ldo_ota ──┬── R_ls ──► ldo_driver ── PG ──► ldo_pass ──► VOUT ──┬── 1 uF + ESR
   FB ───►(-)       │                 │ DSRC                         │    └── load
              R_z + C_c (zero)        ▼                             ldo_divider ── FB
   ldo_bias ──► NB, PB        ldo_limiter (VOUT, VIN, VREF): six-unit bank, release switch, blanking
   FB, VREF ──► ldo_discharge (VIN) ──► sink on VOUT        FB, VREF ──► detector in ldo_driver ──► PG
   FB, PG, DSRC ──► ldo_testmux ──► ATEST
   RST_N, TM_CLK, TM_DIN, TM_CSN ──► ldo_ctrl (DVDD) ──► ldo_levelshift x4 ◄── ldo_dvdd_detect

The limiter decides its region from VOUT. Its sink bank has 720 equal
fingers in six units: the short-circuit pair of 200 fingers (two units of
100) and four units of 130. Below V_TN the pair alone carries the driver
current (short circuit), from V_TN to VIN - abs(V_TP) the whole bank carries
it (constant limit), and above that a release switch bypasses the bank so
that the pass array alone sets the current near dropout. The two limits are

.. code-block:: text

   I_lim = N_lim I_bank
   I_sc  = N_sc I_pair

where I_bank is the current of the whole bank and I_pair that of the pair,
each at the DSRC level of its region, and N_lim and N_sc are the pass-to-mirror
current ratios of the pass array at 3.3 V input with the output at 1.4 V and
at 0 V. The pass fingers have more drain voltage than the diode finger, so
both ratios exceed the finger ratio of 240 (264 and 374 at tt), and I_sc over
I_lim is about 0.4 rather than 200/720 (0.28).

Start-up blanking holds the constant limit for about 0.3 ms after the bias
starts and after PASS_OFF or LSENSE is released, and repeats while VOUT stays
below V_TN, so a current-sink load cannot hold the output in the short-circuit
region.

Three parts bring the output back after a limit or after the pass has been
held off, and all three are off in regulation. An overshoot detector in the
driver compares FB with VREF and pulls PG to VIN once FB is about 1 % above
VREF (0.7 % at -40 C to 1.1 % at 105 C by design; no bench measures the
trip), so the pass stops conducting before the constant limit has charged
the output capacitor far. Its comparator runs
on a small tail current and gets 2 uA more while the limit holds and for
about 20 us after. Anti-windup in the driver holds the amplifier output, and
with it C_c, near the level of the limit while the limiter takes the driver
current and while LSENSE holds the pass off with DSRC forced. PASS_OFF holds
the driver gate at VSS, so DSRC stays at 0 V and the anti-windup does not
act; R_ls then loads the amplifier output, which rises toward its top only as
far as the output falls while the pass is off. An overshoot sink
(ldo_discharge) draws at least 200 uA from VOUT once FB is more than 1.1 %
above VREF and nothing in regulation, so the output returns within 2 % by
0.5 ms at no load, where the divider's 8 uA alone would take milliseconds.

Operating ranges
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - Input voltage VIN
     - 2.3 to 3.6 V
     - FB and PG modes from 3.0 V
   * - Load current
     - 0 to 20 mA
     - PG mode from 1 mA
   * - Output capacitor
     - 1 uF, 10 to 100 mOhm ESR
     - 1 nH in series in the benches
   * - Reference VREF
     - 1.2 V, 10 kohm source
     - noiseless
   * - Logic rail DVDD
     - 1.62 to 1.98 V
     -
   * - TM_CLK frequency
     - 20 MHz at most
     -
   * - ATEST voltage
     - 0 V to VIN
     - tester of 20 pF and 100 Mohm
   * - Temperature
     - -40 to 105 C
     -

These are the ranges over which the rows below were simulated. No stress
beyond them has been simulated, and no absolute maximum ratings are given.

Electrical characteristics
--------------------------

Each row is simulated at every corner of the table below unless the row
names fewer. The worst figure is the one nearest its limit, or farthest
beyond it, and the corner column gives where it was found with the bench's
own conditions. The source is the netlist that the bench simulates:
"extracted core" is Magic's extraction of the drawn loop core (amplifier,
driver, limiter and pass array, ``build/layout/ldo_core_merged.spice``) with
the other blocks from their schematics, "schematic" a block bench on the
schematic, "model" the real-number model and "logic" the controller. Rows
marked pending stand in ``signoff/pending`` with their cause. Stretch rows
gate nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
     - DVDD
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
     - 1.8 V
   * - ss_cold
     - slow
     - 2.3 V
     - -40 C
     - high
     - 1.62 V
   * - ss_hot
     - slow
     - 2.3 V
     - 105 C
     - high
     - 1.62 V
   * - ff_cold
     - fast
     - 3.6 V
     - -40 C
     - high
     - 1.98 V
   * - ff_hot
     - fast
     - 3.6 V
     - 105 C
     - low
     - 1.98 V

.. include:: datasheet_table.inc

The tables are written by ``make datasheet-table RUN=NAME`` from the
``values.csv`` of a sign-off run (``make test``). The analog test-mode rows
were run on ``ldo_analog`` with the four mode enables driven at DVDD level
through 1 kohm. The controller's rows come from its Icarus bench around the
real-number model, its reset test and its OpenROAD flow at the slow and fast
library corners (ss at 1.60 V and ff at 1.95 V, both at -40 C, with a 5 %
derate), which cover the controller with no process corner of its own.

Typical curves
--------------

The curves are drawn by ``make plots`` from the bench runs of a sign-off run
and copied here by ``make datasheet-figures``. Each title names the netlist
and the run. Where all five corners are drawn, each runs at its own supply
unless the title says otherwise.

.. image:: figures/foldback.png

Output current against VOUT forced by a stiff source at 3.3 V input, from
``bench/foldback.spice``. The output is stepped down from 2.0 V to 0 V in
50 mV steps of 80 us once start-up blanking has ended, and each point is the
current at the end of a step. Its 1.4 V point is the row ``foldback_limit``.

.. image:: figures/regulation.png

Settled VOUT at the typical corner, from the intervals of
``bench/system.spice`` that its row ``regulation`` measures: no load and
20 mA, each at 2.3, 3.3 and 3.6 V input.

.. image:: figures/loopgain.png

Loop gain at the typical corner with no load and with 20 mA, at 10 and
100 mOhm ESR, from the Tian probe of ``bench/stability.spice`` as
``bench/loopgain.py`` reads it. The least margin over all loads is the row
``phase_margin``.

.. image:: figures/noise.png

Output noise density at 10 mA from ``.noise`` in ``bench/noise.spice``. Its
integral from 10 Hz to 100 kHz is the row ``output_noise``.

.. image:: figures/psrr.png

Supply rejection at 10 mA and 10 mOhm ESR from ``bench/psrr.spice``. Its
value at 1 kHz is the stretch row ``psrr_1khz``.

.. image:: figures/startup.png

Start-up into 90 ohm with a 1 ms input ramp, from the first run of
``bench/startup.spice`` (rows ``startup`` and ``startup_level``).

.. image:: figures/loadstep.png

Load steps of 0 to 20 mA and back, with 1 us edges, from
``bench/system.spice``. The recovery after the step to no load is slow
because the divider's 8 uA is then the only current that discharges the
1 uF.

Layout
------

.. image:: ldo_core_layout.png
   :width: 320

The drawn loop core, 517 x 942 um, from its GDS (``make layout-png``): the
limiter at the bottom, the amplifier with its 300 pF compensation capacitor
above it, the driver at the top left and the pass array at the top right.
The bias, divider, level shifters, DVDD detector, test mux and controller are
not drawn. The drawn core is clean in the kit's DRC deck and in Magic's
rules and matches its schematic in LVS (``signoff/ldo_core.toml``).

Test modes
----------

The controller selects one mode at a time from a serial frame. Each enable
crosses to the VIN domain through a level shifter, and ``ldo_dvdd_detect``
clears every shifter while DVDD is absent. DVDD must therefore be held
throughout a test, because removing it returns the regulator to normal
operation (rows ``supply_order_enables`` and ``supply_order_return``).

Serial frame
~~~~~~~~~~~~

A frame is 16 bits sent MSB first on TM_DIN and sampled on the rising edge of
TM_CLK while TM_CSN is low. Bits 15 to 4 carry the unlock key 0xA5C and bits
3 to 0 the mode. A frame with the right key and exactly 16 bits sets the mode
when TM_CSN rises. Any other frame, and RST_N low, return the regulator to
normal operation. TM_CLK runs at 20 MHz at most. The controller is clocked
only while TM_CLK runs.

.. list-table:: Frame timing (the constraints of ``flow/ldo_testctl.sdc``)
   :header-rows: 1

   * - Parameter
     - Value
   * - TM_CLK period
     - at least 50 ns
   * - TM_CSN falling to the first rising TM_CLK
     - at least 25 ns
   * - Last rising TM_CLK to TM_CSN rising
     - at least 25 ns
   * - TM_CSN high between frames
     - at least 50 ns
   * - RST_N release
     - with TM_CLK and TM_CSN idle

A reset in the middle of a frame discards the rest of that frame until TM_CSN
rises and falls again. A frame that changes directly from one test mode to
another switches both enables on the same edge, so the tester should send the
normal frame (0xA5C0) between two test modes.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 22 20 24

   * - Code
     - Frame
     - Mode
     - ATEST carries
     - Pass device
     - Valid
   * - 0000
     - 0xA5C0
     - normal
     - nothing (mux open)
     - regulating
     - always
   * - 0001
     - 0xA5C1
     - FB
     - FB through 1 Mohm
     - regulating
     - VIN 3.0 to 3.6 V, load 0 to 20 mA, ATEST forced to 1.2 V before entry
   * - 0010
     - 0xA5C2
     - PG
     - PG through 1 Mohm
     - regulating
     - VIN 3.0 to 3.6 V, load 1 to 20 mA
   * - 0011
     - 0xA5C3
     - LSENSE
     - DSRC, the top of the sink bank
     - off, PG at VIN, driver gate at VSS
     - tester forces 1 V on ATEST and sets VOUT
   * - 0100
     - 0xA5C4
     - PASS_OFF
     - nothing
     - off, PG at VIN, driver gate at VSS
     - leakage test

Other codes are not used. The transmission gates do not conduct at 1.2 V
below about 3.0 V input at ss_cold, which is why the FB and PG modes are
specified from 3.0 V.

FB and PG measurements
~~~~~~~~~~~~~~~~~~~~~~

For FB mode the input must be between 3.0 and 3.6 V and the load between 0
and 20 mA. The tester forces ATEST to 1.2 V before it sends the frame and
releases it once the mode is set, then only measures. Entering with ATEST
near 0 V would pull FB down through the mux and kick the output up, while
with the precharge the rise stays within the row ``fb_mode_entry``. The
reading is FB through the 1 Mohm channel, so against the tester's 100 Mohm it
is FB times 100/101. FB must equal VREF within the amplifier's offset, and
FB over VOUT is the divider ratio (row ``divider_ratio``).

For PG mode the input must be between 3.0 and 3.6 V and the load between 1
and 20 mA, where the mode is specified (rows ``pg_mode_accuracy`` at 1 mA and
``pg_mode_phase_margin``). The reading is the pass gate through 1 Mohm. Its
distance below VIN is the gate drive that the pass array needs for the load,
so a pass array with open fingers shows as a PG lower than that of a good die
at the same load. The phase margin with the tester on ATEST is held
by the rows ``fb_mode_phase_margin`` and ``pg_mode_phase_margin``.

Limiter screen (LSENSE)
~~~~~~~~~~~~~~~~~~~~~~~

In LSENSE the pass device is off, and ATEST is connected to DSRC, the top of
the sink bank. The tester forces 1 V on ATEST, reads the current that it
sources into the pad, and sets VOUT through a low-current supply, which
carries only the divider current because the pass is off. The region sense
still follows VOUT, so each VOUT selects the part of the limiter that the
reading measures:

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 64

   * - Step
     - VIN
     - VOUT
     - Reading
   * - 1
     - 3.3 V
     - 0.3 V
     - short-circuit pair, I_pair
   * - 2
     - 3.3 V
     - 1.4 V
     - whole bank, I_bank
   * - 3
     - 2.3 V
     - 1.8 V
     - release switch across the bank
   * - 4
     - 3.3 V
     - 0 V
     - short-circuit pair again, and the pass leakage on the VOUT supply

The release reading is taken at 2.3 V input with VOUT at 1.8 V, so that the
release region is reached without raising the 1.8 V rail. The screen passes
when:

- the step 2 reading over the step 1 reading is 3.24 to 3.96 (row
  ``sense_mode_ratio``, all six units over the short-circuit pair, 720 over
  200 fingers),
- the step 3 reading is at least 3 times the step 2 reading (row
  ``sense_mode_release``),
- VOUT stays at or below 1.98 V through the procedure (row
  ``sense_mode_rail``).

The readings of the lsense bench (each step held 2 ms and read over its last
0.5 ms) are below. The constant limit follows from the step 2 reading as
I_lim = N_lim I_bank, with DSRC at the forced 1 V in place of its level in the
limit region. That estimate and the row ``limit_current`` come from different
benches, so a tester limit on the step 2 reading must be
set from the readings below and not from the current limit alone.

.. include:: datasheet_sense.inc

Pass leakage (PASS_OFF)
~~~~~~~~~~~~~~~~~~~~~~~

PASS_OFF holds the pass device off, with PG at VIN and the driver gate at
VSS, so the loop cannot turn the pass on at any output level. On the tester
VOUT is held by a supply that can source and sink. The pass current 20 ms
into PASS_OFF with no load, the output held at 1.8 V and at 1.5 V, must be at
most 1 uA at every corner (row ``pass_off_held_output``, on the whole
regulator, read at the loop core's VOUT pin, which carries only the pass
array and the limiter's sense gates); it is at most 0.0066 uA
(ff_hot, 1.5 V held) in the CI run of 82f296b, and PG stays within
0.01 mV of VIN. The driver block bench gives the pass current of the
driver and pass array alone with the output at 1.8 V (row
``driver_pass_off``). PASS_OFF does not hold the overshoot sink off, so
VOUT must not be held above its trip, about 1 % over 1.8 V (row
``sink_trip``), where the sink draws hundreds of microamperes to
milliamperes. At 1.8 V the tester's supply carries the divider current
(VOUT over 225 kohm) less the pass leakage. With VOUT held at 0 V the
divider draws nothing, so the reading is the pass leakage alone, with the
whole input across the pass. The sense table lists that reading from the
lsense bench, which holds the pass off in the same way. After PASS_OFF is
released, start-up blanking runs again and the output returns within the
rows ``pass_off_release`` (under a 20 mA sink) and ``pass_off_removed_peak``
and ``pass_off_removed_settling`` (at no load).

Failing readings
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Reading
     - Likely cause
   * - All three LSENSE readings large and nearly equal, so the ratio and
       the release ratio both fail
     - release switch stuck closed: the bank is bypassed in every region
   * - Step 3 less than 3 times step 2
     - release switch stuck open, or the region sense does not reach the
       release region
   * - Ratio above 3.96
     - an open unit in the short-circuit pair, which halves the step 1
       reading while the six-unit reading falls by far less
   * - Ratio below 3.24
     - an open unit among the other four, which lowers the step 2 reading
       alone
   * - Ratio inside its window, step 2 reading outside the range of the
       sense table
     - wrong limit reference (VREF over its 4.8 Mohm resistor), or a wrong
       VREF, which move every unit alike
   * - FB away from VREF in FB mode
     - amplifier offset
   * - FB over VOUT outside the window of ``divider_ratio``
     - divider fault
   * - Current out of VOUT at 0 V in PASS_OFF above 1 uA
     - pass array leakage, or the pass not held off
