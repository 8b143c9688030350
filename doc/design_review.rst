.. ---------------------------------------------------------------------------
.. design_review.rst    plan review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============================
SEAM design review findings
=============================

1 Findings
==========

The plan was reviewed before any circuit was drawn, by reading and by
arithmetic on ideal loop equations. A second reading of the plan and the
specification added case S1, and a second round on the plan's sections on
the measured first cut and the drawn core added R14 and R15. The table
below keeps each failing case, its severity, the fix or the reason for
none, and the testbench or run that now covers it. Unless a row says
otherwise, its figures come from run CI-2b1fee0 (``bash .ci/run`` in a
fresh clone of commit 2b1fee0, whose tables are in the README), in which
every modulator testbench simulates the extracted seam_core with the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Integrator 1 swings up to 137 mV a leg at -6 dBFS on 6.25 pF, against
       a stack budgeted for +-0.1 V.
     - high
     - 9.5 pF a leg (2.5 pF across the legs and 4.5 pF to VSS), so a state
       of 2.8 full-scale charges stays within +-0.1 V.
     - Bench ``conversion`` prints ``y1_swing_mv`` (largest Y1 excursion a
       leg) at every corner: 93 mV to 143 mV, so ff_hot exceeds the
       +-0.1 V budget and the case stays open. The model's state extremes
       come with the model.
   * - R2
     - Saturation voltages at 105 C need 1.27 V to 1.34 V of stack at 1.08 V.
     - high
     - Corner ss_hot in the locked corners. Stack re-budgeted on simulated
       saturation voltages (see the design note on the integrator stack).
     - Every row at ss_hot. Bench ``conversion`` prints ``stack_margin_mv``
       (smallest V_ds - V_dsat over the integrator 1 stack) at every corner:
       -72 mV to -95 mV, so a stack device leaves saturation for part of the
       run and the case stays open.
   * - R3
     - Switch and input resistance take the DAC RC to 1.5 to 1.8 T/10 at
       ss_hot, and the width sensitivity past 0.15%.
     - high
     - Regulated input cascodes hold X. The output switches are 36 um
       (DAC1) and 12 um (DAC2), because the top-plate switch has its source
       at X and little overdrive at ss_cold (see the design note on the DAC
       switch).
     - Bench ``dac1`` prints ``rppd_share_pct`` at the pulse peak: 73.5% at
       tt (mean of 30 samples), under the 85% target, so the case stays
       open. Rows ``width_dac1`` and ``width_dac2`` hold at every corner on
       the schematic (worst 0.120%, ss_hot).
   * - R4
     - A single degenerated load and rhigh sense resistors give 21 dB to
       38 dB of integrator gain.
     - high
     - Cascoded loads above Y. The common mode is sensed at the midpoint of
       the output transconductor's degeneration, which does not load Y.
     - Bench ``integrator`` prints ``y1_node_mohm``, ``y2_node_mohm`` and
       both gains at every corner (worst 41.8 dB, integrator 1 at ss_cold).
   * - R5
     - A self-biased master lets the sources fall below the 100 uA DAC1 peak
       at ss_cold.
     - high
     - The reference loop forces VREFP - VREFN across an 80 k rppd replica;
       the sinks are 12 times its 10 uA. The reference loop has its own
       stability row.
     - Bench ``conversion`` prints ``cascode_min_ua`` (smallest input
       cascode current during a DAC1 pulse at +0.5 FS): 52 uA to 63 uA. Row
       ``bias_stability`` (worst 47.3 deg, ff_hot).
   * - R6
     - Full scale is 9 uA at cap bcs while the transducer gives 10 uA, and a
       second-order 1-bit loop is stable only to about 0.9 FS.
     - medium
     - None within the specification's numbers. The datasheet will give the
       largest stable input at each corner.
     - Not built yet: the model's overload sweep (listed in
       ``signoff/pending``).
   * - R7
     - The plan's polarity gave a decode of -0.5 at +0.5 FS.
     - medium
     - Q = 1 when the loop filter output is positive, both DACs then take
       charge out of X+, DOUT = Q, decode 2p - 1.
     - ``tests/test_decimate.py`` pins the decode sign on a 0.75-density
       case. Bench ``conversion`` prints ``density_plus_half`` (0.741 at
       every corner).
   * - R8
     - DOUT valid at CLK rising raced the output latch.
     - medium
     - DOUT is captured inside the IP by a kit flip-flop on CLK falling.
     - Bench ``conversion`` prints ``polarity_errors``: every captured bit
       against the DAC1 phase that ran in its period, at every corner (0 at
       all four). ``tests/test_bitstream.py`` tests that comparison.
   * - R9
     - sigma(dVx) of 0.25 mV fails the DAC1 mismatch row on 41% of seed
       sets.
     - medium
     - The X level is now set by the booster of the regulated cascode, so
       its area sets sigma(dVx). Not sized yet.
     - Row ``dac1_mismatch`` with 30 samples, whose bench is not yet able
       to resolve the figure (see the design note on the DAC1 bench). The 300-sample
       comparison is not run yet.
   * - R10
     - A start-up injector into a dead core passes a floor on the master
       current.
     - medium
     - The start-up figure is the integrator 1 sink current after a slow
       ramp over the same from a run started in the on state.
     - Bench ``startup`` prints ``bias_ratio`` (1.000 at every corner). The
       planted fault that breaks the core's feedback is not built yet.
   * - R11
     - Offset scales with source current over full scale, 8.3% with a PTAT
       master.
     - medium
     - Tracking bias (R5), sources sized for 0.15% each.
     - Rows ``offset`` and ``offset_stretch`` with 30 samples at every
       corner: 7.5% at ff_hot meets the 8% row and misses the 4% stretch
       row.
   * - R12
     - A configuration of kind models runs no DRC, LVS or extraction.
     - medium
     - The drawn core gets its own configuration of kind analog.
     - Not built yet (listed in ``signoff/pending``).
   * - R13
     - A clocked start-up deck and fault reruns of the conversion bench
       overrun the CI budget.
     - medium
     - The start-up deck stops CLK, conversion uses 350 periods an input,
       and the planted fault aims at a short bench.
     - The README's table of bench times from CI-8ba63eb (74 core-minutes,
       15 minutes on 8 cores).
   * - S1
     - The integrator gain bench parks the DACs, which in operation load X
       like 1/(f C): 80 k (DAC1) and 200 k (DAC2) across the legs at tt.
     - medium
     - The gain bench puts those resistances across X1 and X2. The
       regulated cascodes keep X low enough that Y barely sees them.
     - Bench ``integrator`` with ``rdac1`` and ``rdac2`` at every corner.
