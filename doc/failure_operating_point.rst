.. ---------------------------------------------------------------------------
.. failure_operating_point.rst    operating point lost at ss_cold
.. ---------------------------------------------------------------------------

============================================
Design note: no operating point at ss_cold
============================================

Symptom
=======

At ss_cold the testbenches stopped with "Transient op failed, timestep too
small" after gmin and source stepping had failed. Run 1 of the sign-off lost
every ss_cold figure of the integrator, stability, start-up, DAC and
conversion benches this way.

Cause
=====

Removing blocks one at a time from the DAC testbench at ss_cold showed that
the operating point converged without the comparator, and that the
comparator alone also converged. Nodesets on every internal comparator node
did not help, so the trouble is the Newton iteration of the whole circuit,
in which the comparator's stacked devices sit between two off transistors
in reset and carry only sub-threshold leakage at -40 C.

Fix
===

Every simulation runs with ``rshunt=1e12 gmin=1e-10 abstol=1e-10``. The
shunt and gmin add at most a few nS to a node, against about 140 nS at Y2,
the highest node resistance; abstol is 100 pA against a 5 nA step in the
offset sweep. ``klu`` also gave an operating point but failed the offset
sweep at ss_cold, and it breaks .noise, so it is not used. The chosen set
was run with ``signoff sim`` at ss_cold on the integrator, stability,
start-up, DAC, pulse-width, offset and power testbenches, and run
CI-8ba63eb used it at every corner with no operating-point failure.
