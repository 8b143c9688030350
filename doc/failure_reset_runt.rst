.. ---------------------------------------------------------------------------
.. failure_reset_runt.rst    runt DAC pulse on the release of reset
.. ---------------------------------------------------------------------------

========================================
Design note: runt pulse at reset release
========================================

Symptom
=======

With RST_N released shortly before CLK rose, the phase gates gave a short
FB pulse: 1.4 ns when released 2 ns before the edge at tt and 0.37 ns
at 1 ns. At ff_hot a release 0.6 ns early gave half-height FB pulses and
a glitch on PRE to 0.97 V, and later releases glitched PRE and PREB.

Cause
=====

Reset entered the phase gates asynchronously, so its release could start
the feedback phase part way through the low half of CLK or cut a
precharge short.

Fix
===

A kit flip-flop (sg13g2_dfrbp_1) now releases reset on a rising edge of
CLK, and its inverted output replaces the reset inverter. Reset still
takes effect at once. The DOUT flip-flop leaves reset with the phases. The
phase_timing testbench sweeps the release from 2 ns before to 0.3 ns after
the edge and prints the widest runt and any overlap of PRE and FB. Both
read 0 at every corner, and t_no stays between 0.310 ns and 0.761 ns
(schematic and extracted core).
