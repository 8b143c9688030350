.. ---------------------------------------------------------------------------
.. failure_operating_point.rst    operating point lost at ss_cold
.. ---------------------------------------------------------------------------

============================================
Design note: no operating point at ss_cold
============================================

Symptom
=======

The AC testbenches (integrator, stability) stopped at ss_cold with
"Transient op failed, timestep too small" after gmin and source stepping
failed. The analog blocks alone converged at the same corner, so the
latches of the comparator and the phase logic were the likely cause.

Fix
===

Every simulation now runs with ``rshunt=1e12``, a 1 Tohm resistor from each
node to ground. It is six orders of magnitude above the highest node
resistance in the design (about 7 Mohm at Y2), so it moves no figure, and
the operating point converges at every corner.
