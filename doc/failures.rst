Design failures
===============

Failures met while the circuit was built, each with its cause and fix.
Figures are from ``signoff sim`` runs of the named bench, on the schematic
unless a note says the extracted core, and describe the circuit as it was
when the failure was met and fixed; later changes are not carried back into
them. The present figures of every row are in the datasheet's table.

Output pulled down by the level shift
-------------------------------------
With the level-shift source and sink drawn as single long devices (L = 8 um)
the output sat 0.4 % low at tt. The two devices no longer matched the L = 2 um
bias units, so their difference flowed out of the amplifier output. The source
and sink are now two bias units in series each, drawn alike, at 0.25 uA. The
systematic error at 1 mA is 0.07 % (tt) to 0.20 % (ff_hot) in ``accuracy``.

Regulation lost at 2.3 V input, ss_cold, 20 mA
----------------------------------------------
The first driver (W/L 10/1, R_s 3.5 kohm) behind a 0.3 V shift could not pull
the pass gate below 0.92 V, and VOUT fell to 1.76 V. The driver is now 30/1
with R_s of 2 kohm, and the shift is PTAT (0.25 uA of PTAT bias in 1.8 Mohm),
so it is small where the headroom is short (cold) and large where the
amplifier floor is high (hot).

Dropout of 399 mV at ff_hot
---------------------------
The amplifier load (8/16, strong inversion) needed about 0.35 V across it,
so the amplifier output stopped 0.35 V below VIN and the driver ran out of
gate drive before the pass did. A 32/12 load in weak inversion lets the output
reach within about 0.1 V of VIN. Dropout is now 231 mV (tt), 201 mV
(ss_cold) and 271 mV (ff_hot) in ``dropout``.

Rail stuck near 0.7 V after a short under a 20 mA sink
------------------------------------------------------
The first bank switched four of its units at the gate. Each change from the
short-circuit to the constant-limit region had to recharge about 15 pF of
gate from the 0.25 uA reference, and the bank current sagged below I_sc while
it did, so VOUT fell back under V_TN and the regions alternated. The units are
now switched at their drains by one NMOS, and the gate line never moves.
``short_release`` recovers to 1.8 V at all three corners.

Bias core at zero current in DC
-------------------------------
The bias start-up only worked on a rising VIN (a MIM kick), so an operating
point could settle with the core off, and the core could not recover from a
collapse with VIN steady. A 320 um stack of long PMOS now holds the kick node
up with about 0.1 uA, which the core sinks once it runs.

Level shifter set at power-up, ss_cold
--------------------------------------
With the bias late to start at ss_cold, the DVDD detector's pull-up was absent
during the VIN ramp, CLR_H stayed low and one shifter came up set at 1.6 V. A
72 fF MIM from VIN to the sense node holds CLR_H high from the start of the
ramp.

Trapezoidal step on the blanking timer
--------------------------------------
A bare switch emptying the timer capacitor gave a false 0.4 V step under the
default integration. The pull-downs of the timer node are current limited
(2 uA), so no node is emptied by a bare switch.

Sense channel fingers
---------------------
5 um and 4 um fingers at L = 0.5 um stop ngspice with a model parameter error
(Pclm below zero) for the 5 V devices. The sense channel uses 10 um fingers.

Dropout of 348 mV at ss_hot
---------------------------
At ss, 105 C, 2.3 V, with high resistors, the driver (30/1 behind 2 kohm of
degeneration and a 0.57 V PTAT shift) could not pull the pass gate below
0.90 V once the amplifier output sat 0.13 V under VIN, although the pass
array carries 40 mA with its gate at 0.6 V there. The driver is now 60/1 and
the shift resistor 1.4 Mohm (0.26 V at ss_cold, 0.45 V at ss_hot). Dropout
at ss_hot is 233 mV in ``dropout``. Widening the driver to 90/1 alone cost
6 degrees of margin at 20 mA, and 2.5 to 3 kohm of degeneration bought the
margin back only by giving up the dropout again (307 mV at 3 kohm).

Phase margin lost to the driver gate
------------------------------------
With the level-shift bypass raised to 4.6 pF, the driver gate is tied to the
amplifier output above 25 kHz, so the driver's gate capacitance loads the
amplifier output through the zero resistor. The 20 mA margin at tt fell from
55.6 to 46.8 degrees with the 90/1 driver and the estimated wire loads. The
zero resistor was made 1.2 Mohm with 300 pF (same zero frequency, a fifth less
mid-band gain and a quarter higher pole on the amplifier output), which gave
58 degrees at tt with the 60/1 driver in the trimmed stability run. The
present values are given in the loop stability note.

No-load loop found off after the power-up transient
---------------------------------------------------
At ss_hot in FB mode at 3.0 V the loop gain at no load came out near zero,
and ``loopgain.py`` refused it. The 30 ms power-up transient that sets the
AC operating point ran with 20 us steps, and the output was still 70 mV high
from the start-up overshoot when it ended, with only the divider current to
discharge it, so the driver sat cut off. With 5 us steps the start-up
settles and the loop is found on in every case. The same stop happened only
under the project's ngspice settings (``ngbehavior=hsa``), so hand reruns of
a bench must use the run folder's own initialisation file.

Output overshoot after a short or an overload is removed
--------------------------------------------------------
When the limit ends at no load, the pass goes on delivering the constant
limit (45 to 57 mA) for about 2 us after VOUT crosses 1.8 V, because the
amplifier needs a few tens of millivolts at FB to swing its output down, and
the integrator capacitor has followed the clamped output. The output rises
at about 50 mV/us, peaks 2.3 to 3.6 % high and then falls only at 8 mV/ms,
the divider current into 1 uF. Three attempts, each at the five corners or at
tt as stated:

1. A clamp NMOS (2/1) from the amplifier output to VSS with its gate on
   DSRC, which stops the windup at about 0.96 V on DSRC. Peak after a short
   3.2 % at tt, after a 27 ohm overload 3.6 % at ff_hot.
2. The same clamp at 20/1. No better (3.2 % and 3.8 %), because the clamp
   level moves little and the integrator still follows the clamped output.
3. The amplifier tail doubled to 8 uA (tt only). Peak 2.1 % after a short and
   2.4 % after an overload, still 2.2 % high 0.5 ms later, for 4 uA more
   quiescent current, which would cost the quiescent stretch row at ff_hot.

An ideal clamp at 0.15 V on DSRC (a behavioural source, tt only, not a
design) still left 2.0 % after an overload. The peak is set by the constant
limit over the output capacitor times the loop's response, and the 2 % bound
at 0.5 ms cannot be reached by the divider's discharge alone. The 2/1 clamp
was kept in the first release, and the four release rows stood as missed.

The second release replaces the clamp with three parts that are off in
regulation: an overshoot detector in the driver that pulls PG to VIN about
1 % above VREF, anti-windup that holds the amplifier output near the limit
level while the limit holds and while LSENSE holds the pass off, and the
overshoot sink ldo_discharge. On the extracted core at ff_hot the peak after a short
fell from 3.7 % to 1.9 % and the output 0.5 ms later from 3.5 % to 1.1 %
(``signoff sim`` of overload_release at the five corners). The worst
figures over the five corners are in the datasheet's table.

Detector too slow with the loop railed outside the limit
-------------------------------------------------------
At ss_cold (2.3 V input) the 27 ohm overload holds the output at 1.48 V, above
VIN less one PMOS threshold, so the limiter has released its bank and the
pass alone sets the current. The anti-windup then sees no limit and the
detector gets no boost. On a tail of about 12 nA it pulled PG up 10 us after
the crossing, and the peak reached 2.49 % on the schematic and 2.55 % on the
extracted core against the detector's 2.5 % budget. The detector's output
moves by the integral of a small differential current, so its delay goes with
the square root of its node capacitance over the pair's transconductance. The
tail is now 0.5 uA (M31 20/2) and the detector's devices are drawn together at
the gap between the PMOS and NMOS groups, which shortens its tracks. The peak
is 2.50 % at ss_cold on the extracted core, for 0.66 uA more supply current
at ff_hot than the 12 nA tail.

Detector tripping in regulation under mismatch
----------------------------------------------
The first 30-sample run of ``make release-mismatch`` at ff_hot put the
quiescent current of six samples between 20.1 and 145 uA, with the output
held 0.1 to 0.3 % high. In those samples the detector sat at its trip in
regulation and its PG pull-up fought the driver. The detector's current
mirror (PMOS 4/2, 8 um2 each) is the smallest matched pair in it and was
taken as the cause, against a trip only about 0.7 % above the no-load output. The mirror is now 10/10, and the
quiescent current of the 30 samples at ff_hot lies between 17.5 and 20.4 uA
(``signoff sim`` of quiescent with 30 samples).

Output low at ss_hot from the anti-windup
-----------------------------------------
With the anti-windup in the driver, the output at 1 mA without mismatch reads
-0.31 % at ss_hot (row ``accuracy_mismatch_free``, at most 0.3 %), against
-0.04 % without it. In regulation DSRC is near 0 V and AWREF only 0.25 V,
so at 105 C the reference side of the anti-windup pair still passes a little
current, which M19 and M20 mirror sixty-fold onto the amplifier output
(AWMIR at 0.45 V). An NMOS bleed on AWMIR (1/8 on NB) brought the output to
-0.04 %, but with it the stability bench found no operating point at ss_cold
in the FB and PG modes, so it was taken out. The row stands as missed in the
open items. A wider gap between AWREF and the DSRC of regulation, or a bleed
checked against the stability bench at every corner, is the next step.

A second attempt enabled the anti-windup by the limit: a PMOS pair (8/2)
compared DSRC with 0.64 of AWREF and closed a switch in series with M20, and
an undervoltage pair (FB against VREF, 5:1 in weak inversion) boosted the
detector for overloads in dropout, where the limit does not act. On the
driver's block bench the anti-windup current in regulation was at most
0.1 nA at 1 and 20 mA at the five corners and 0.035 nA at 3 sigma of 30
samples at ss_cold and ss_hot (``signoff sim`` of blk_driver). On the
extracted core the output error at 1 mA without mismatch read -0.04 % at
ss_hot (``signoff sim`` of accuracy) on an earlier step of the attempt, with
AWTRIP at 0.55 of AWREF and the pair at 4/1; on the final step the row was
among those met in the clean-clone CI run of the commit "Anti-windup enabled
by the limit", whose figure was not kept. That run's ``signoff run`` also
found three rows the attempt had broken: the stability bench's
operating point at ss_cold, 20 mA, 10 mOhm no longer regulated (loop phase
-90 degrees at the lowest frequency, in the FB and PG modes too), the short
release took 12.0 ms at ff_cold against 10 ms, and the peak after an overload
read 2.51 % at ff_hot against the 2.5 % budget. The attempt was taken out
again and the row stands missed; the enable and the boost need a check of
their operating point in the stability bench and of the short release
before they return.

Pass on in PASS_OFF with the output held below its regulation point
--------------------------------------------------------------------
PASS_OFF pulled PG to VIN through M12 (PMOS 4/0.5) alone, and the driver
stayed in the loop. With VOUT held by the tester's supply below the die's own
regulation point, FB sat below VREF and the amplifier drove the 60/1 driver
to the bank current in the limit region, or through the closed release
switch at 2.3 V input, where nothing caps it. M12 could not hold PG against
either. The whole-regulator bench ``bench/pass_off_hold.spice`` (no load, the
output held from power-up by a supply that sources and sinks, PASS_OFF from
0.5 ms, the pass current read after 20 ms at the loop core's VOUT pin, which
carries only the pass array and the limiter's sense gates) read
10.6 mA at ss_cold and 8.5 mA at ss_hot with VOUT held at 1.5 V, 4.18 uA at
ff_hot with 1.5 V and 1.46 uA with 1.8 V (``signoff sim`` of pass_off_hold
at three corners on the extracted core, commit 350113e); ff_hot regulates at
1.807 V at 3.6 V input (the modes bench before entry, CI run of 82f296b), so
1.8 V is already below its regulation point. The driver's block bench had not shown it: its row
``driver_pass_off`` holds the amplifier output at 1.5 V through 1 Mohm with
DSRC on 300 ohm, so the loop is never closed with the output held low.

M41 (NMOS 1/0.5, gate POFF_H) now holds DG at VSS in PASS_OFF as M13 does in
LSENSE; the two are drawn as one two-finger device. In the CI run of
82f296b the row ``pass_off_held_output`` reads at most 0.0066 uA
(ff_hot, 1.5 V held). With DG held, DSRC stays at 0 V in PASS_OFF and the
anti-windup no longer acts there; the release rows hold in the same run:
``pass_off_release`` 0.49 % (ff_cold, 3.6 V), ``pass_off_removed_peak``
0.43 % (ff_hot) and ``pass_off_removed_settling`` 0.42 % (ff_hot).

Supply rejection at 1 kHz below the stretch goal
------------------------------------------------
The stretch row ``psrr_1khz`` (at least 50 dB at 10 mA) reads 36.6 dB
(ss_hot) to 46.4 dB over the five corners on the extracted core, in the CI
run of 82f296b. At 1 kHz the rejection is set by the loop gain, which is
already on its first slope there: the model bench measures 71 dB of DC loop gain with the dominant pole at 39 Hz at
20 mA (tt), which leaves about 43 dB at 1 kHz. Another 4 to 13 dB at 1 kHz
needs a crossover 1.6 to 4.5 times higher, where the pass gate's pole and
the margin at ff_cold (52 degrees in that run) leave no room. No
circuit change was tried for it, and the row gates nothing.

Benches that measured the wrong thing
-------------------------------------
These were bench faults, not circuit faults, and are kept here because each
gave a believable but wrong figure first.

- An ideal current sink let the operating point put VOUT at -4 V. Sink loads
  now collapse below 50 mV, as an electronic load does.
- A plain operating point failed to converge at some loads, or converged with
  the bias off, and the loop gain came out near zero. The AC benches take
  their operating point from a 30 ms power-up transient (ngspice optran).
- The dropout measure first caught the output crossing 98 % during start-up;
  it now looks only after the 2 ms settling interval.
- A 1 kohm tester supply on VOUT with the 1 uF board capacitor gave a 1 ms
  time constant, so the sense-mode readings were taken unsettled. The tester
  supply is now 10 ohm.
