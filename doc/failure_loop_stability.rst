.. ---------------------------------------------------------------------------
.. failure_loop_stability.rst    CMFB and bias loops near oscillation
.. ---------------------------------------------------------------------------

===========================================
Design note: CMFB and bias loops unstable
===========================================

Symptom
=======

The first stability bench at tt gave phase margins of 10 deg (bias
reference loop), 8 deg (integrator 1 CMFB) and -2 deg (integrator 2 CMFB),
with unity-gain frequencies of 7 MHz to 10 MHz.

Cause
=====

In each CMFB loop the second pole was the gate node of the CMFB sources:
64 um / 2 um devices put about 2 pF on a node of about 30 k. The common-mode
capacitance at Y (1 pF to VSS) left the dominant pole too high. In the bias
loop the Miller capacitor's right-half-plane zero (gm of the 10 uA reference
device over 1 pF, about 24 MHz) sat near the unity-gain frequency, with the
whole VBP distribution as load.

Fix
===

The CMFB sources are now 32 um / 1 um, and most of each integrating
capacitor is moved to common mode: integrator 1 has 2.5 pF across the legs
and 4.5 pF from each leg to VSS (still 9.5 pF a leg differentially),
integrator 2 has 1 pF across and 4.5 pF to VSS. The bias loop's Miller
capacitor has a 10 k nulling resistor. With 2 pF the bias loop kept
41.8 deg at ff_hot, so the capacitor is 3 pF. Run CI-8ba63eb gave, from tt
to ff_hot, 59.5, 71.6, 63.4 and 47.3 deg for the bias loop, 64.1, 68.6,
72.3 and 64.6 deg for the integrator 1 CMFB and 63.3, 67.9, 71.0 and
62.1 deg for the integrator 2 CMFB.
