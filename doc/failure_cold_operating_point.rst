.. ---------------------------------------------------------------------------
.. failure_cold_operating_point.rst    whole-circuit operating point at ss_cold
.. ---------------------------------------------------------------------------

=========================================
Design note: cold operating point lost
=========================================

Symptom
=======

With the resized phase gates, the testbenches integrator, stability,
startup, pulse_width, offset and phase_timing stopped at ss_cold with
"Transient op failed, timestep too small" before any analysis ran. The
bias nodes read NaN in the last iteration. The same testbenches on the
phase gates of commit 73dbd16 found their operating point by dynamic gmin
stepping. Most single cell changes in the phase gates broke it, while
changes of a wire capacitor did not.

Cause
=====

With RST_N low every node has one solution, but ngspice's Sparse solver
loses it in gmin and source stepping at ss_cold once the comparator and
the phase gates are both in the netlist. Without either block the same
netlist converged. The failure follows the order of the matrix, not a
second state of the circuit, because KLU finds the same operating point
at once, and the figures that it gives (int1_gain 64.68 dB, int2_gain
49.80 dB, every phase margin) equal those of the old gates to four digits.

Fix
===

signoff/seam.toml selects KLU for every testbench. KLU has no .noise, so
the noise run of the loop filter moved out of benches/loop_filter.sp into
benches/loop_noise.sp, which selects Sparse again and runs .noise with
nothing swept before it. The shared circuit of the two decks is
benches/loop_fixture.spice. At ss_cold the model bench then read 1.91 nA of
input noise in band, and the transistor conversion decoded -0.49866,
0.00000 and +0.49878 at -0.5, 0 and +0.5 FS (signoff sim runs on a
scratch copy of these circuits).

Recurrence with the chopper
===========================

With the chopper and its phase logic in the netlist (commit 7b09c05),
Sparse lost the operating point of benches/loop_noise.sp at ss_cold in the
same way, with every node NaN from the first iteration, so the model and
conversion commands stopped there. Neither more iterations, other pivot
tolerances, a supply sweep nor a .nodeset of the chopper's nodes helped,
while KLU found the point at once. The loop filter's block figures now run
an operating point on KLU first and give every node's voltage to the noise
run as a .nodeset, from which Sparse converges without stepping. At
ss_cold the model bench then read 1.912 nA in band, the value before the
chopper (signoff sim on a scratch copy of commit b2a7611).
