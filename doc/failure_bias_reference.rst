.. ---------------------------------------------------------------------------
.. failure_bias_reference.rst    bias units 12% high at ss_hot
.. ---------------------------------------------------------------------------

=============================================
Design note: bias units 12% high at ss_hot
=============================================

Symptom
=======

The reference XT of the new integrator 1 input stage, one 10 uA unit into
an rppd, read 0.361 V at tt and 0.398 V at ss_hot, and every other I R level
of the bias block rose the same way. The rppd ratios do not change with the
corner, so the unit current was about 12% high at ss_hot.

Cause
=====

The reference loop forced VREFP across the 80 k replica, so the reference
PMOS had only VDD - VREFP of V_ds: 0.18 V at 1.08 V, where its V_dsat is
close to that. The unit mirrors, with larger V_ds, carried more current
than the reference for the same gate voltage.

Fix
===

An rppd divider (70 k and 130 k) takes 0.65 of VREFP - VREFN, and the loop
forces that across a 52 k replica, so the unit current is still
(VREFP - VREFN)/80 k and the reference PMOS keeps 0.46 V of V_ds. The pair
now takes the divider tap and the replica node directly, so the two level
shifting followers are gone. XT, then 10 uA into 35 k, read 0.341 V to
0.347 V over the four corners. A first tap of 0.6 left the pair's tail
(XMAT) 21 mV into triode at ss_hot, and a tap of 0.7 made the stability
testbench lose its ss_cold operating point, so the tap is 0.65, which
leaves the tail 12 mV of margin at ss_hot and the reference PMOS 205 mV.
The loop's compensation was retuned (5.4 pF Miller capacitor, 18 k nulling
resistor) and gave 68.3 deg at ff_hot and 77.9 deg to 90.3 deg at the other
corners (schematic, ``signoff sim signoff/seam.toml stability``).
