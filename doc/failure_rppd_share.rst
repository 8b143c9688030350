.. ---------------------------------------------------------------------------
.. failure_rppd_share.rst    rppd share of the DAC1 loop at ff_hot
.. ---------------------------------------------------------------------------

============================================
Design note: rppd share of DAC1 at ff_hot
============================================

Symptom
=======

The dac1 testbench takes the voltage across the two DAC1 rppd over the
capacitor voltage 0.2, 0.5 and 1.5 RC after the switch gate crosses VDD/2.
On the drawn core its smallest value was 83.9% at ff_hot, late in a
negative pulse, against the 85% that keeps RC set by the passives. The
other corners gave 88.1% (tt), 89.5% (ss_cold) and 90.0% (ss_hot).

Cause
=====

Late in the pulse the capacitor voltage is small, about 0.18 V at 1.5 RC,
and X1P - X1N has not come back from the start of the pulse, so the few
millivolts left on X1 are a large part of the loop. At ff_hot the rppd
are at their lowest (bcs) and the DAC current at its highest, so X1 moves
most.

Fix
===

The capacitor that holds X1 across the legs grew from 7.3 pF (70 um) to
12.2 pF (90 um). The runs are listed below, all with
``signoff sim signoff/seam.toml dac1 --samples 0`` at ff_hot.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Smallest share at ff_hot
   * - 3.8 pF across X1, schematic core, scratch testbench
     - 84.8%
   * - 7.3 pF, schematic core, scratch testbench
     - 87.1%
   * - 7.3 pF, first drawn core, extracted
     - 84.0%
   * - 7.3 pF, symmetric switch row, extracted
     - 83.9%
   * - 12.2 pF, symmetric switch row, extracted
     - 86.8%

The larger capacitor slows the recovery of X1, so the charge after a pulse
of the same sign rose by 1.11% instead of 0.84% at ff_hot. The full scale
at DC takes that in. DAC1 width sensitivity at ss_cold and ss_hot fell to
0.090%, and the booster's differential phase margin to 72.3 deg to
73.0 deg.
