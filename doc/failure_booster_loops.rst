.. ---------------------------------------------------------------------------
.. failure_booster_loops.rst    booster and replica loops that rang
.. ---------------------------------------------------------------------------

==============================================
Design note: booster and replica loops ringing
==============================================

Symptom
=======

The second input stage of integrator 1 first shared the boosters' source
node VSB with a replica booster whose drain drove the tail (a flipped
voltage follower), so that X would rest at the reference XT. In the DAC
fixture at tt, X1P and X1N oscillated together at about 16 MHz with
+-100 mV. With capacitors on VSB and on the replica drain the oscillation
stopped, but the stability testbench still read -1.7 deg for the booster
common-mode loop and -1.3 deg for the replica loop at tt. Without a
capacitor between the cascode gates GP and GN, X1P - X1N also rang after
every DAC1 pulse.

Cause
=====

The loop gain of the replica loop fell from -90 deg at 100 kHz to -180 deg
near 15 MHz. Below a few MHz the boosters' own common-mode loop holds their
currents constant, so they leave VSB, and above it they load VSB with three
transconductances. That moves a pole of the replica loop down to about
3 MHz, next to its crossover. Even 9.6 pF on the replica drain gave only
35 deg. For differential signals the cascode gates had no capacitance to
hold them, so the booster and the cascode formed two poles of similar
frequency.

Fix
===

The replica is now a source follower from XT onto VSB, with a fixed 30 uA
tail from a wide diode, so there is no replica loop. X rests between
0.357 V and 0.370 V over the four corners, against 0.341 V with the loop.
A 3 pF cap_cmim between GP and GN holds the gates for differential signals
as a shared gate would. The stability testbench breaks the booster loop
at BOP/GP and BON/GN and gives 75.8 deg to 78.5 deg in differential mode and
84.8 deg to 90.2 deg in common mode over the four corners (schematic,
``signoff sim signoff/seam.toml stability`` at each corner).
