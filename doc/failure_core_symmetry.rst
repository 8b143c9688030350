.. ---------------------------------------------------------------------------
.. failure_core_symmetry.rst    DAC1 mismatch set by the drawn switch row
.. ---------------------------------------------------------------------------

==============================================
Design note: DAC1 mismatch from the switch row
==============================================

Symptom
=======

On the first drawn core the dac1 testbench gave a DAC1 mismatch of 0.22%
to 0.245% at every corner with no mismatch sampling, where the schematic
gave 0.02%, and 0.109% to 0.348% at 3 sigma over 30 samples at tt, outside
the +-0.2% row.

Cause
=====

A positive pulse runs FB1S, TR1 into X1P and BR1 into X1N, and a negative
pulse FB1C, TR1 into X1N and BR1 into X1P. The two are mirror images only
if every coupling stays the same when X1P and X1N, and FB1S and FB1C, are
exchanged. The switch row ran its tracks in the order TR1, X1P, X1N, BR1,
with the FB1S bus below and the FB1C bus above, so the extracted core had
14.9 fF from TR1 to X1P against 4.7 fF to X1N, and 1.40 fF from FB1S to
TR1 against 0.57 fF from FB1C. Adding the old gate-bus excess alone to the
corrected netlist brought back 0.19% of the mismatch.

Fix
===

The row now runs five tracks, TR1, X1P, BR1, X1N, TR1, so TR1 and BR1 each
have X1P and X1N as neighbours, and both gate buses run the whole row. The
trunks cross the row at places where an FB1S bar and an FB1C bar flank
them alike, and a VSS shield covers the tie stripes on both sides. Every
coupling among X1P, X1N, TR1, BR1, FB1S and FB1C now agrees within 0.006 fF
under the exchange, and the nominal DAC1 mismatch on the extracted core is
0.019% at tt, -0.001% at ss_hot and 0.003% at ff_hot
(``signoff sim signoff/seam.toml dac1 --samples 0``). Both pulses gained
about 5.5 fC from the matched coupling, which is gain and counts in full
scale.
