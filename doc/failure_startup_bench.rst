.. ---------------------------------------------------------------------------
.. failure_startup_bench.rst    start-up testbench without an on state
.. ---------------------------------------------------------------------------

=============================================
Design note: start-up testbench and dead core
=============================================

Symptom
=======

The planted fault bias_core_feedback_broken (XMK3 of the self-biased core
drawn as a copy of XMK4) took bias_ratio to 0.944 at tt and 0.841 at
ss_hot, but at ss_cold the run from the on state stopped in its operating
point. Gmin stepping, source stepping and the transient operating point
all failed, so that corner gave no value and signoff counted no catch
(CI-154e334).

Cause
=====

The on-state run started from the operating point at full supply. With
the core's feedback broken nothing pulls VNG up, the reference amplifier's
tail carries only leakage, and the circuit has no well-defined DC state at
-40 C. The ramped run had no such problem, because it starts from 0 V.

Fix
===

The on-state run now holds the core's diode node VNG at 0.3 V for its
operating point (.ic without uic) and lets it go at t = 0. A healthy core
returns to its own on state within 0.1 us and the figure is read from
28 us to 30 us. Under the fault the core falls dead at once, the
injector gate stays at the supply, and the integrator current drifts from
the value it was given, so the ramped run and the on-state run disagree.

The testbench also prints the core's voltage on XRK (core_mv) and the
injector gate (injector_mv) at the end of the ramp. They are figures for
the reader and gate nothing.

The holding value was chosen by trial at ss_cold: 0.3 V, 0.35 V and 0.5 V
converge, and 0.4 V and 0.45 V do not, although the healthy core rests at
0.403 V there. The operating point at that corner is marginal, and a
change of the bias circuit should be followed by a run of this testbench
at ss_cold.

Runs of signoff sim at the four locked corners, on the schematic with the
extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_ratio
     - settle_us
     - core_mv
     - bias_ratio under the fault
     - core_mv under the fault
   * - tt
     - 1.000
     - 0.64
     - 89.5
     - 0.867
     - 0.03
   * - ss_cold
     - 1.000
     - 3.25
     - 60.3
     - 0.570
     - 0.0005
   * - ss_hot
     - 1.000
     - 2.42
     - 109.0
     - 0.807
     - 0.23
   * - ff_hot
     - 1.000
     - 0
     - 132.1
     - 1.008
     - 1.65

The waveforms of both runs at ss_cold, healthy and faulted, were plotted
outside the project to confirm that the 28 us to 30 us window lies after
the healthy ramp has settled (about 15 us).
