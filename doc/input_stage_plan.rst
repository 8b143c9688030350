.. ---------------------------------------------------------------------------
.. input_stage_plan.rst    integrator 1 input stage, second version
.. ---------------------------------------------------------------------------

========================================
Integrator 1 input stage, second version
========================================

1 Design
========

The input nodes X1P and X1N take the input current, the DAC1 pulses and
the integrator 1 sinks. Each node is held by a regulated cascode: an NMOS
cascode (480u/1u) carries the sink current less the input and DAC1 current
up to Y1, and a booster amplifier drives its gate (GP, GN) to keep X at a
reference level XT. The first version set X with a booster of 8 um2 whose
source sat on its own 16 k rppd, so X followed that booster's V_gs over
temperature and its mismatch (sigma 2.95 mV) set the DAC1 asymmetry.

The second version keeps the regulated cascode and changes what sets X.

- XT is a 10 uA bias unit into 33 k of rppd, 0.33 V at every corner,
  independent of the MOS corner.
- Both boosters (240u/5u each, 10 uA from matched PMOS loads) share one
  source node VSB. A replica of the boosters, a source follower with its
  gate at XT, holds VSB one booster V_gs below XT, and a fixed 30 uA tail
  carries the replica's and both boosters' current. Each booster then
  holds its X at XT plus its own V_gs mismatch. X rests at 0.357 V to
  0.370 V over the four corners, a little above XT because the tail falls
  slightly short at ss_cold and the replica then runs below 10 uA.
- A 3 pF cap_cmim between GP and GN holds the cascode gates for
  differential signals, as a shared gate would, and a 12.2 pF cap_cmim
  between X1P and X1N holds the differential charge of a DAC1 pulse
  (24.3 pF a leg for differential signals). It was 7.3 pF in the scratch
  runs below, and grew when the drawn core read an rppd share of 83.9% at
  ff_hot. VSB carries 3.8 pF to ground,
  so it stays still while the boosters step.
- C1 is doubled to 19 pF a leg (5 pF across the legs, 9 pF to VSS each)
  and the output transconductor's degeneration is halved, so gm_out is
  144 uS a leg and the loop coefficient stays C1/(4 T). The Y1 swing for
  the same state halves, to about +-50 mV a leg.
- The CMFB reference VCM1 comes from a source follower (replica of the
  output transconductor at its current density) whose gate sits at 10 uA
  into 51 k of rppd, so Y1 rests near 0.52 V at every corner instead of
  following the transconductor's V_gs (0.21 V to 0.43 V over the corners).
- The bias reference forces 0.65 of VREFP - VREFN, taken from an rppd
  divider, across a 52 k replica, so the reference PMOS keeps 0.46 V of
  V_ds at 1.08 V. With the old 0.9 V reference node it had 0.18 V and
  every unit mirror ran about 12% above 10 uA at ss_hot. The two level
  followers of the reference amplifier go.

2 Matching
==========

DAC1 asymmetry is 2 dVx / (VREFP - VREFN), where dVx is X1P - X1N at rest.
The contributions to sigma(dVx) are listed below (kit mismatch: NMOS
3.9 mV um, PMOS 2.2 mV um).

.. list-table::
   :header-rows: 1

   * - Source
     - Size
     - sigma(dVx)
   * - booster V_t, two devices
     - 240u/5u, 1200 um2 each
     - 0.159 mV
   * - booster loads, current mismatch through n V_t
     - 24u/6u PMOS, 144 um2 each
     - 0.075 mV
   * - sink current mismatch over booster gain
     - --
     - under 0.01 mV
   * - total
     -
     - 0.176 mV, so 0.13% DAC1 mismatch at 3 sigma

The sinks (480u/5u on two 6u x 45.6u rppd) and loads (960u/4u on two
6u x 36.5u rppd) are sized for the offset stretch row. Measured with 40
instances at tt, a sink gives 0.076% and the integrator 1 CMFB source
(80u/2u on 2.3u x 21.8u rppd) 0.20% sigma(I)/I.

3 Headroom
==========

The stack from VSS to VDD at ss_hot (1.08 V, 105 C) is given below, from
the operating point of the scratch testbench with the DACs running at tt
sizes. Margins are V_ds - V_dsat after the budgets in the last column.

.. list-table::
   :header-rows: 1

   * - Device
     - V_dsat
     - Margin
     - Budget taken off
   * - sink, 0.12 V on rppd
     - 0.169 V
     - 40 mV
     - 15 mV fall of X on the pulled leg
   * - input cascode
     - 0.140 V
     - 40 mV
     - 50 mV Y1 swing and 30 mV rise of X
   * - load cascode
     - 0.163 V
     - 19 mV
     - 50 mV Y1 swing
   * - load, 0.08 V on rppd
     - 0.168 V
     - 20 mV
     - none

4 Dynamics
==========

The scratch testbench (DAC fixture, decisions 1, 1, 0, 0 repeating)
gave the figures below, schematic. The rppd share is the voltage across
the two DAC1 rppd over the capacitor voltage, 0.2, 0.5 and 1.5 RC after
FB1S rises.

.. list-table::
   :header-rows: 1

   * - Corner
     - X1 rise / fall a leg (mV)
     - rppd share (%)
     - Smallest cascode current (uA)
   * - tt
     - 16 / 11
     - 98.1 / 96.8 / 90.7
     - 89
   * - ss_cold
     - 14 / 11
     - 96.9 / 95.9 / 91.9
     - 77
   * - ss_hot
     - 15 / 12
     - 97.0 / 95.8 / 90.7
     - 82
   * - ff_hot
     - 19 / 14
     - 98.1 / 96.4 / 87.1
     - 103

These figures were taken with the first version of the source node, in
which the replica's drain drove the tail in a loop. That loop had no phase
margin at tt and oscillated in common mode, and the follower replaced it
(see the design note on the booster loops). The same testbench on the
follower version gave X1 within 18 mV a leg and an rppd share of at least
87.1% at 1.5 RC at every corner. Without the GP-GN capacitor the booster
loop rang in differential mode. With a 20 uA booster X1P - X1N overshot by
5 mV after each pulse, so the booster stays at 10 uA.

5 Review
========

The first version of this plan, with the replica loop, was reviewed by
reading, arithmetic and short simulations on a scratch copy before it was
built. Its findings, what was done about each, and the runs that cover
them are in the design review table, cases I1 to I7.
