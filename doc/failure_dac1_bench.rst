.. ---------------------------------------------------------------------------
.. failure_dac1_bench.rst    DAC1 mismatch figure set by its testbench
.. ---------------------------------------------------------------------------

==================================================
Design note: DAC1 mismatch figure set by the bench
==================================================

Symptom
=======

The dac1 testbench gave a positive-to-negative charge mismatch of 2.7% to
13% at 3 sigma over 30 samples at tt, while the nominal circuit gave 0.015%
and the booster mismatch that sets X explains a few tenths of a percent.

Cause
=====

The bench takes each pulse's charge as the current through the ammeters at
X1 less a baseline, the integrator 1 sink current, averaged during
precharge. Across the 30 samples the baseline of consecutive precharge
windows differed by up to 200 nA, and it followed the sign of the pulse
before it: X is still recovering from the last pulse during precharge, and
the sinks' output conductance turns that recovery into current. The part
of each pulse's charge that falls outside the integration window, and the
part that falls inside the baseline window, differ between the two signs.

Fix
===

Not fixed yet. Interpolating the baseline between the precharge windows
before and after each pulse left the figure at about 10%. The bench must
integrate whole periods against a run with the DACs parked, in the same
sample, before the figure means anything. The row is an extracted row and
stays in ``signoff/pending``.
