.. ---------------------------------------------------------------------------
.. failure_gain_error.rst    decoded means short of their inputs
.. ---------------------------------------------------------------------------

==================================================
Design note: decoded means short of their inputs
==================================================

Symptom
=======

The conversion testbench decoded +-0.4948 for +-0.5 FS at tt and +-0.490 at
ff_hot with the first cut. With the new input stage it decoded +-0.4937 at
tt on the schematic, and -0.4878 at ss_hot on the extracted core, a
tracking error of 2.4% against the 2% row. A loop of ideal elements
decoded by the same sinc2 code gives under 0.02%, so the error is in the
circuit or in the full scale the testbench takes.

Cause
=====

Full scale is the DAC1 charge a period that the loop sees at DC, and the
testbench took it from the dac1 testbench, which alternates its decisions.
A pulse's charge depends on the decisions before it, because X1 is still
recovering when the next pulse starts: on the extracted core at tt a
positive pulse carried 350.1 fC after a positive one and 347.9 fC after a
negative one (0.65%), and 1.14% at ss_hot. The booster's recovery reaches
back more than one period as well. At DC the loop sees the sum of that
memory, which an alternating pattern cancels, so the charge a period at DC
is larger than the alternating figure and every decoded mean came out short
by that ratio. In the loop at +0.5 FS and tt, the mean current from the
core into X1 per decoded bit was 10.42 uA against 10.52 uA from the
alternating dac1 run; that comparison rests on a trapezoid integral of
pulses sampled at the simulator's own steps, so it locates the error to
within about 1% and no closer.

Fix
===

The conversion testbench now takes full scale from two more runs of the
dac1 testbench, at ones densities of 3/4 and 1/4 with the input stepped by
half a full scale as reset ends, so that Y1 stays within 16 mV. Their
difference in mean charge a period is the charge at DC. At tt on the
extracted core it is 11.273 uA against 11.166 uA from alternating decisions
(0.96% more), which is the gain error the loop showed. The memory itself
stays in the circuit. It is linear in the decisions, so it is a gain
error that the system calibration removes, and the model will take the
charge after each previous decision from the same testbench.
