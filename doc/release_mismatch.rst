Release mismatch record
=======================

The quiescent and overload_release benches were run with 30 fixed-seed
mismatch samples at ff_hot by ``make release-mismatch`` (``signoff sim
signoff/ldo.toml quiescent overload_release --corner ff_hot --samples 30``),
on the extracted loop core with the other blocks, the overshoot sink among
them, from their schematics, on 2026-12-25 from the commit "Anti-windup
bleed", whose bleed on AWMIR was then taken out again, and before PASS_OFF
held the driver gate at VSS (see the design failure notes), so the record
differs from the circuit as it stands and has not been renewed since. Each sample is held to every row on these figures at
ff_hot, and the rows it misses are listed beside it. CI runs these rows
without mismatch, so this record is renewed by hand after a change to the
loop core, the divider or the sink.

ff_hot is the corner where the output sits highest at no load (0.37 % above
1.8 V), which is where the overshoot detector and the sink come closest to
their trips in regulation, and where the bias draws most.

Samples
-------

Every sample meets the release rows of the specification (peak at most 3 %,
within 2 % at 0.5 ms). The greatest peak after an overload is 2.63 %, and
two samples (6 and 24, 2.51 and 2.63 %) exceed the detector's 2.5 % budget.
The greatest output 0.5 ms after a release is 1.32 %. No sample draws more than 1.7 uA above the
nominal quiescent current, and the output drift over the quiescent window is
zero in all of them. A detector at its trip in regulation drew tens of
microamperes in an earlier record (see the design failure notes).

Four samples (2, 11, 16 and 23) draw 20.33 to 20.80 uA at no load, above the
20 uA of the quiescent stretch row, which the nominal circuit meets at
19.19 uA, with a sigma of 0.84 uA over the 30 samples. These misses are
recorded here and gate nothing.

.. include:: release_mismatch_samples.inc
