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

The bench now integrates the ammeter current over whole periods, from one
CLK falling edge to the next, so each window holds one pulse and the X1
recovery after it, and subtracts the same windows of a second run of the
same sample with RST_N held low, which parks the DACs. The decisions run
0, 1, 1, 0, so it prints the charge of each sign after each previous
decision, and a DC sweep first centres Y1 against the sample's offset,
because the forced decisions leave no loop to do it. On a scratch copy,
1 mV in series with X1P moved the figure by -0.240% against -0.25%
predicted (2 dV over 0.8 V), with the predicted sign. With 30 samples at tt
the schematic gave -0.12% to +0.11% at 3 sigma, where the old bench gave
about 10%.
