.. ---------------------------------------------------------------------------
.. failure_goals.rst    sign-off goals on testbench figures
.. ---------------------------------------------------------------------------

=======================================
Design note: goals on testbench figures
=======================================

Symptom
=======

Two clean-clone CI runs ended SIGNOFF FAIL on the goals check, not on a
row. In CI-2b1fee0 the goals bounded t_no, the runt width and the release
overlap printed by the phase_timing testbench. In CI-02fa1f1 they bounded
t_no_min_ns and t_no_max_ns printed by the conversion command. Both times
signoff reported that the run measured no such figure.

Cause
=====

A goal bounds a figure of the run, and the figures of a run are the rows'
worst values (spec.offset, spec.conversion and so on, as report.json lists
them). A value that a testbench prints under a name of its own is shown in
the log and in the bench's table but is not a figure that a goal can read.
In CI-2b1fee0 the phase_timing testbench was also not run at all, because no
row uses it.

Fix
===

The goals were removed. The conversion command reads the non-overlap time
at the DAC switch gates from its own three runs at every corner and prints
it, so CI shows t_no at every corner with the real comparator and DAC
loads. In CI-02fa1f1 it read 0.478 ns to 0.544 ns at tt, 0.782 ns to
0.916 ns at ss_cold, 0.768 ns to 0.880 ns at ss_hot and 0.349 ns to
0.377 ns at ff_hot, inside the plan's 0.3 ns to 1 ns. No gate holds these
figures. The reset-release sweep stays in the phase_timing testbench and
make crossings, outside CI, and is listed in signoff/pending.

The conversion runs use a time step of 1 ns with a loose truncation error,
and their steps at the phase edges are 25 ps to 70 ps. At ff_hot they read
t_no 17 ps above the phase_timing testbench (0.332 ns), which runs with a
50 ps step.
