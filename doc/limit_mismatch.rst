Limit mismatch record
=====================

The limit bench was run with 30 fixed-seed mismatch samples at each of the
five corners by ``make limit-mismatch`` (``signoff sim signoff/ldo.toml limit
--samples 30 --at vdd=3.3``), at 3.3 V input, on the extracted loop core
with the other blocks from their schematics, on 2026-12-24 from the commit
"Loop core drawn". The window of the specification
is 30 to 75 mA for the constant limit I_lim (output held at 1.4 V), at least
8 mA for the short-circuit current I_sc (output at 0 V), and at most 0.5 for
their ratio. CI runs the limit rows without mismatch, so this record is
renewed by hand after a change to the limiter, driver or pass array.

The second release changed the driver (overshoot detector and anti-windup)
and the amplifier's pair, which lowered the nominal I_lim at tt from 46.8 to
45.7 mA (``model`` bench). This record has not been renewed since, so its
figures belong to the first release's core.

The ratio spreads far less than either current, because the short-circuit
pair and the six units share one reference.

Samples
-------

Every one of the 150 samples lies inside the window. The least I_lim is
37.6 mA (ff_cold), the greatest 54.2 mA (ff_hot), the least I_sc 14.4 mA
(ss_hot), and the greatest ratio 0.443 (ff_cold).

.. include:: limit_mismatch_samples.inc
