.. ---------------------------------------------------------------------------
.. failure_wide_fingers.rst    wide single fingers in the SG13G2 models
.. ---------------------------------------------------------------------------

====================================================
Design note: wide single-finger devices do not scale
====================================================

Symptom
=======

The first operating point of integrator 1 collapsed: Y1 and X1 sat near
40 mV and the 120 uA sinks carried 31 uA. The PMOS loads, drawn as one
finger of 72 um, delivered 18 uA where their 7.2 um bias replica carried
10 uA.

Cause
=====

The SG13G2 PSP models are binned on finger width. A scratch sweep at tt
(Vgs = 0.6 V, Vds = 0.3 V, L = 0.5 um) gave the following drain currents.

.. list-table::
   :header-rows: 1

   * - Width, one finger
     - PMOS
     - NMOS
   * - 6 um
     - 28.7 uA
     - 217 uA
   * - 16 um
     - 71.6 uA
     - 677 uA
   * - 20 um
     - 69.6 uA
     - 877 uA
   * - 72 um
     - 10.8 uA
     - (not run)

A PMOS finger wider than about 16 um carries less current than a narrower
one, and NMOS current is not proportional to width even below that.

Fix
===

Every MOS is now drawn with a fixed finger width (2 um NMOS, 4 um PMOS)
and ng fingers, so a mirror ratio is a ratio of finger counts. The junction
areas and perimeters follow the kit's own multi-finger formula.
