.. ---------------------------------------------------------------------------
.. failure_conversion_start.rst    conversion run that started saturated
.. ---------------------------------------------------------------------------

====================================================
Design note: conversion testbench starting saturated
====================================================

Symptom
=======

After the new input stage, the conversion testbench at tt printed a Y1
swing of 233 mV a leg, a stack margin of -446 mV at the input cascode
xint1.xmcp and a smallest cascode current of 1.4 uA, while every short
testbench showed the stack saturated with +-35 mV of Y1.

Cause
=====

The testbench applied the DC input from time zero, while RST_N parked the
DACs for two periods. The operating point therefore held integrator 1 fully
saturated (Y1P at 1.0 V, Y1N at 0.2 V, X1N pulled down to 0.19 V), and the
loop needed about 60 periods to remove that state, at half a full-scale
charge a period. The testbench starts its figures after 26 periods. With
the integrator gain now 53 dB to 63 dB, the saturated state is deeper than
before, and the old first cut hid the same effect in a shorter recovery.

Fix
===

The input current steps on in 1 ns as RST_N is released, so integrator 1
starts from its reset state. Recovery from a saturated start is a property
of the modulator and belongs to the overload record of the model, which
runs long enough to see it.

Timestep too small with the chopper
===================================

In run CI-b2a7611, the first with the chopper in the netlist, the base-mode
conversion at tt stopped at +0.5 FS with "Timestep too small" at 9.03 us,
0.36 ns after a rising CLK edge, with trouble at VREFP, and at ss_cold at
-0.5 FS at 7.03 us in the same way. The tt deck, rerun alone, failed at the
same instant with 50 iterations a timestep, and ran through with the
default truncation tolerance of 7 in place of 20, at about 1.7 times the
timepoints. The conversion command now uses trtol=7 and itl4=50, with which
both decks ran through when rerun alone.

Time-out in the whole sign-off
==============================

In run CI-38e7c57, a whole sign-off with that setting, the
conversion command had not finished after signoff's default 30 minutes at
any corner, so rows conversion_typical, conversion, model_agreement and
decimator_chain gave no value. The four corners ran side by side, each with
five ngspice processes, beside the other testbenches on 8 cores. At tt the
full-scale run took 9 minutes and the three inputs were stopped after 21
minutes. The CHOP conversion at tt, which started later on a lighter load,
took 15 minutes in all. Both conversion testbenches now have 90 minutes,
and the work of a run is still set by its 350 periods. In run CI-e33c476
the base conversion ran through at every corner in 1716 s to 1815 s and
met its rows.
