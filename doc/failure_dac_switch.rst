.. ---------------------------------------------------------------------------
.. failure_dac_switch.rst    DAC output switch starved at ss_cold
.. ---------------------------------------------------------------------------

================================================
Design note: DAC output switch starved at ss_cold
================================================

Symptom
=======

At ss_cold the DAC1 charge changed by 0.22% for a 1% longer pulse, against
the 0.15% row, and the rppd resistors held only 47% of the loop voltage at
the pulse peak. The peak current was 46 uA instead of about 100 uA.

Cause
=====

The top-plate output switch conducts from the resistor end (near 0.85 V at
the start of the pulse) into X, so its source is X itself, at 0.44 V at
ss_cold. With 1.08 V on its gate and the body effect of a source 0.44 V
above the substrate, a 12 um device had well under 0.1 V of overdrive and
carried the pulse in saturation, with 0.4 V across it.

Fix
===

The DAC1 output switches are 36 um and the DAC2 ones 12 um. Run CI-8ba63eb
gave a width sensitivity of 0.103% (DAC1) and 0.102% (DAC2) at ss_cold,
0.120% and 0.082% at ss_hot, and 0.012% and 0.028% at tt (schematic). The
rppd share of the DAC1 loop is still 73.5% at tt, under the plan's 85%. The extra switch junctions add about 10% of parasitic
charge to each DAC pulse, which the full scale measured at each corner
includes.
