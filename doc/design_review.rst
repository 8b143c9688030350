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
specification added case S1, a second round on the plan's sections on
the measured first cut and the drawn core added R14 and R15, and a
reading of the model and logic sections added R16 and R17. The table
below keeps each failing case, its severity, the fix or the reason for
none, and the testbench or run that now covers it. Unless a row says
otherwise, its figures come from run CI-2b1fee0 (``bash .ci/run`` in a
fresh clone of commit 2b1fee0), in which every modulator testbench
simulates the extracted seam_core with the other blocks as schematics.
CI-8b32f28 gave the same row figures on the same circuits. The phase
gates were resized at commit fea3d2d, and run CI-9858466, whose tables are
in the README, repeats every row on them. Where a row below gives a figure
of that run, it names the run. The third round, R18 to R26, is in section
6.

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
     - 19 pF a leg (5 pF across the legs, 9 pF to VSS each) with gm_out
       doubled to 144 uS, so the state of the loop swings Y1 by about +-50
       mV.
     - Bench conversion prints y1_swing_mv: 46.7 mV to 50.8 mV a leg over the
       corners, with every stack device saturated (R2). The model's state
       extremes come with the model.
   * - R2
     - Saturation voltages at 105 C need 1.27 V to 1.34 V of stack at 1.08 V.
     - high
     - Corner ss_hot in the locked corners. Wider sinks (480u/5u), loads
       (960u/4u on 0.08 V), input cascodes (480u/1u) and load cascodes
       (768u/1u), X1 held at a tracking 0.33 V reference and Y1 at a tracking
       0.52 V reference (see the input stage plan).
     - Bench conversion prints stack_margin_mv and its device over the
       integrator 1 stack and boosters: +20.3 mV (ss_hot, xcore.xmp1n) to
       +52.1 mV (tt).
   * - R3
     - Switch and input resistance take the DAC RC to 1.5 to 1.8 T/10 at
       ss_hot, and the width sensitivity past 0.15%.
     - high
     - 36 um and 12 um switches, X1 held by boosted cascodes and a 12.2 pF
       capacitor across X1 (see the design note on the rppd share).
     - Bench dac1 prints the rppd share 0.2, 0.5 and 1.5 RC after the switch
       turns on: at least 89.99% over 30 samples at tt; single runs of the
       same circuits without mismatch gave 90.96% at ss_cold, 91.45% at
       ss_hot and 86.8% at ff_hot. Rows width_dac1 and width_dac2 hold at every corner
       (worst 0.090% and 0.104%).
   * - R4
     - A single degenerated load and rhigh sense resistors give 21 dB to 38
       dB of integrator gain.
     - high
     - Cascoded loads above Y. The common mode is sensed at the midpoint of
       the output transconductor's degeneration, which does not load Y.
     - Bench integrator prints both gains and the node resistance at Y:
       integrator 1 55.6 dB to 64.7 dB, integrator 2 49.6 dB to 56.6 dB.
   * - R5
     - A self-biased master lets the sources fall below the 100 uA DAC1 peak
       at ss_cold.
     - high
     - The reference loop forces 0.65 of VREFP - VREFN across a 52 k rppd
       replica; the sinks are 12 times its 10 uA. The reference PMOS keeps
       0.46 V of V_ds (see the design note on the bias reference).
     - Bench conversion prints cascode_min_ua: 76.8 uA to 100.7 uA. Row
       bias_stability: 68.3 deg to 90.3 deg.
   * - R6
     - Full scale is 9 uA at cap bcs while the transducer gives 10 uA, and a
       second-order 1-bit loop is stable only to about 0.9 FS.
     - medium
     - None within the specification's numbers. The datasheet gives the
       largest stable input at each corner.
     - model/overload.py on the model bench runs of commit 9858466
       (doc/overload.md, as ``make overload`` writes it): the model is
       stable up to 0.93 FS at tt, ss_cold and ff_hot and 0.95 FS at ss_hot
       (9.6 uA at ff_hot, 10.5 uA to 11.5 uA elsewhere), and recovers from
       1.2 FS in 19 to 32 periods. The datasheet gives the same table. Held in reset with an input on, the
       transistor integrator 1 saturates and takes about 60 periods to
       recover (design note on the conversion start).
   * - R7
     - The plan's polarity gave a decode of -0.5 at +0.5 FS.
     - medium
     - Q = 1 when the loop filter output is positive, both DACs then take
       charge out of X+, DOUT = Q, decode 2p - 1.
     - tests/test_decimate.py pins the decode sign. Bench conversion prints
       density_plus_half: 0.748 to 0.751.
   * - R8
     - DOUT valid at CLK rising raced the output latch.
     - medium
     - DOUT is captured inside the IP by a kit flip-flop on CLK falling.
     - Bench conversion prints polarity_errors: 0 at every corner.
   * - R9
     - sigma(dVx) of 0.25 mV fails the DAC1 mismatch row on 41% of seed sets.
     - medium
     - X1P - X1N is set by the two boosters (1200 um2 each) and their loads
       (144 um2 each), budgeted at 0.176 mV.
     - Row dac1_mismatch, 30 samples at tt: -0.152% to +0.158%, with X1P -
       X1N at rest 0.181 mV sigma. 300 samples gave -0.148% to +0.150%
       (section 4).
   * - R10
     - A start-up injector into a dead core passes a floor on the master
       current.
     - medium
     - The start-up figure is the integrator 1 sink current after a slow
       ramp over the same from a run started in the on state.
     - Bench startup prints bias_ratio (1.000 at every corner) and the
       core's own voltage on XRK. Planted fault bias_core_feedback_broken
       (XMK3 drawn as a copy of XMK4) takes bias_ratio to 0.867 at tt, 0.570
       at ss_cold and 0.807 at ss_hot, once the on-state run holds the core
       on for its operating point (design note on the start-up testbench).
       Before that change the ss_cold run gave no value (CI-154e334).
   * - R11
     - Offset scales with source current over full scale, 8.3% with a PTAT
       master.
     - medium
     - Tracking bias (R5). Sinks on 547 um2 of rppd and 2400 um2 of gate,
       loads on 438 um2 of rppd, CMFB sources on 50 um2 of rppd and 160 um2
       of gate, from 40-instance mismatch runs of each source.
     - Rows offset and offset_stretch, 30 samples a corner, with the DAC1
       term of the same sample's X1 offset: at most 2.39% FS (ff_hot), so the
       4% stretch row is met.
   * - R12
     - A configuration of kind models runs no DRC, LVS or extraction.
     - medium
     - signoff/seam_core.toml, kind analog, with the locked row on the core
       alone and a planted layout fault.
     - That configuration in CI: DRC and LVS pass, core_pulse_width 0.103%
       worst (ss_hot), fault core_dac1_switch_crossed caught by LVS.
   * - R13
     - A clocked start-up deck and fault reruns of the conversion bench
       overrun the CI budget.
     - medium
     - The start-up deck stops CLK, conversion uses 350 periods an input and
       runs its inputs side by side, faults aim at short benches, and the
       extracted core's fingers are merged.
     - The README's table of bench times: 121.3 core-minutes, and 1239 s
       for the whole of CI, in CI-8b32f28.
   * - R14
     - The 0.20 mV budget for dVx went to the input cascodes, but whatever
       regulates X1 sets its level; an 8 um2 booster gives about 2 mV.
     - high
     - The boosters carry the matching area (1200 um2 each) and share a
       source node held by a replica follower, so X1 rests at a tracking
       reference (see the input stage plan).
     - Bench dac1 prints x1_offset_mv: 0.181 mV sigma over 30 samples at tt.
       Row dac1_mismatch as in R9.
   * - R15
     - Cascode gm alone cannot hold X1, and charge held at X adds a second
       pole to the DAC discharge.
     - medium
     - Boosted cascodes with 12.2 pF across X1 and 3 pF across the cascode
       gates. The second pole is measured, not budgeted by hand.
     - Bench conversion prints x1_excursion_mv: 9.9 mV to 14.3 mV. Rows
       width_dac1 and width_dac2 on the extracted core as in R3.
   * - S1
     - The integrator gain bench parks the DACs, which in operation load X
       like 1/(f C): 80 k (DAC1) and 200 k (DAC2) across the legs at tt.
     - medium
     - The gain bench puts those resistances across X1 and X2.
     - Bench integrator with rdac1 and rdac2 at every corner.
   * - R16
     - The flow's setup and hold rows read only the flop that samples Q, so
       they stay positive for any non-overlap time, even an overlap, while
       an overlap of 0.1 ns feeds about 3% of full scale from VREFP into X1.
     - medium
     - The flow script times every pair of phase outputs both ways (at least
       0.3 ns, at most 1 ns) with the switch gates as loads, gives Q the
       comparator's slow decision time, breaks the handshake loop at each of
       its pins in turn, keeps every cell and fails if the routed cells
       differ from circuits/phase_gates.spice.
     - Rows logic_setup_slack and logic_hold_slack, bench flow. In
       CI-9858466 every pair reads 0.306 ns to 0.961 ns between the two
       Liberty corners with their derates, so hold slack +0.006 ns and setup
       slack +0.039 ns (design note on the non-overlap timing). Scratch
       copies: with two of the three delay buffers removed the smallest gap
       read 0.067 ns less, against 0.080 ns for the buffers and their wires
       in the path report; with PRE and FB1S swapped the script finds no
       bound and fails. phase_timing with the routed wire loads: 0.342 ns at
       ff, 1.32 V, -40 C and 0.855 ns at ss, 1.08 V, 125 C.
   * - R17
     - A charge law Q0 (1 - exp(-w/RC)) with one RC cannot give both the
       charge and its width slope once the discharge has two poles, and the
       1% jitter term then comes out 4 dB optimistic or pessimistic.
     - medium
     - The model takes the width slope of each DAC at the corner from the
       pulse_width testbench, and its exponential only interpolates around
       it (doc/model.rst, section 3).
     - Bench model prints width_slope_dac1_pct beside the pulse_width figure
       at every corner. In CI-9858466 the model used 0.055, 0.089, 0.091 and
       0.037 (tt, ss_cold, ss_hot, ff_hot), the figures of row width_dac1 in
       the same run, and agreed with the transistors within 0.110% FS.

2 Repairs of the first cut
==========================

A review of the first cut, from the netlists, the waveforms of a
clean-clone run and two probe runs, asked for the repairs below. Their
figures come from the same run as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - X1 rose 48 mV and fell 31 mV in a DAC1 pulse; the input cascode left
       saturation; the booster's 8 um2 set dVx at 2.95 mV sigma.
     - high
     - New input stage (doc/input_stage_plan.rst), reviewed as I1 to I7
       before it was built.
     - Bench conversion: x1_excursion_mv at most 14.3 mV, stack_margin_mv at
       least +20.3 mV with its device. Bench dac1: x1_offset_mv 0.181 mV
       sigma.
   * - C2
     - The rppd share was read at the junction-charge spike of the current
       peak.
     - medium
     - Read 0.2, 0.5 and 1.5 RC after the switch gate crosses VDD/2; X1
       capacitor raised to 12.2 pF for ff_hot.
     - As R3.
   * - C3
     - The DAC1 mismatch bench measured itself (about 10% at 3 sigma).
     - high
     - Whole periods against a parked run of the same sample, four sign and
       history cases, Y1 centred by a DC trim (design note on the DAC1
       bench).
     - Row dac1_mismatch: -0.152% to +0.158%. Known answer on a scratch copy:
       1 mV in series with X1P read -0.240% against -0.25%.
   * - C4
     - Decoded means 1% to 2% short of their inputs.
     - high
     - Full scale taken at DC from ones densities of 3/4 and 1/4 (design note
       on the gain error).
     - Row conversion: 0.122% to 0.159% FS.
   * - C5
     - Offset 7.50% FS at ff_hot, the stretch row missed.
     - medium
     - Sources resized as in R11.
     - As R11: 2.39% FS worst.
   * - C6
     - Bias loop 47.3 deg at ff_hot and integrator 1 41.8 dB at ss_cold.
     - medium
     - Bias reference reworked and compensated (design note on the bias
       reference); integrator 1 stack as in R2.
     - Every phase margin at least 60.5 deg and every gain at least 49.6 dB
       at the locked corners, so each binding row holds more than 20% margin.
   * - C7
     - t_no and FB delay measured before the 36 um switches; runt FB pulse at
       reset release.
     - medium
     - Reset released through a kit flip-flop on CLK rising; a kit buffer in
       the handshake holds t_no over 0.3 ns at ff, 1.32 V, -40 C (design note
       on the reset runt).
     - Bench phase_timing (not a row) on the gates of commit 2b1fee0: t_no
       0.332 ns to 0.863 ns over the locked corners, 0.308 ns at ff, 1.32 V,
       -40 C, runt 0. On the resized gates of commit 9858466 (R16): 0.369 ns
       to 0.855 ns, runt 0, no overlap, and the conversion runs of
       CI-9858466 read 0.378 ns to 0.939 ns (printed, not gated; design note
       on goals).
   * - C8
     - Comparator kickback of about 74 mV at ff_hot.
     - low
     - None needed: its differential part is at most 10.8 mV and leaves at
       most 12 uV on Y2 within a period, which decays before the next
       decision.
     - Scratch comparison of the whole modulator with and without the
       kickback path at tt and ff_hot (identical decisions in 26 of 26
       periods at tt).
   * - C9
     - R10 had no planted fault.
     - medium
     - Fault bias_core_feedback_broken on the startup bench.
     - Caught by row bias_startup_current in CI-ac46e42, 0.570 at ss_cold and
       outside the row at three of the four corners.
   * - C10
     - make needed a set-up by hand and printed nothing for 12 minutes.
     - low
     - make installs requirements.txt once, draws and extracts the core
       when it is missing, and follows the conversion command's log,
       printing each decoded value as its input ends.
     - make in a fresh clone of commit 8d07360 with an empty HOME: 7 min 53 s
       on 8 cores, each decoded value printed as its input ended (tracking
       0.1465% FS at tt). It ends with an error because the model_agreement
       row has no model yet.

3 Review of the second input stage
==================================

The first version of the new input stage was written as a plan and read
by one reviewer with the specification and the plan, by hand arithmetic and
short simulations on a scratch copy, before it was built. The findings and
what was done about each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - I1
     - The replica (flipped voltage follower) loop and the booster common-
       mode loop had no phase margin at tt and oscillated at 13.4 MHz after a
       4 uA step.
     - high
     - Replica turned into a source follower with a fixed tail, so the loop
       is gone (design note on the booster loops).
     - Bench stability: booster common mode 85.3 deg to 90.8 deg.
   * - I2
     - Bias reference loop 39.1 deg at ff_hot; its tail in triode at ss_hot.
     - high
     - Divider tap 0.65, 5.4 pF Miller capacitor and 18 k nulling resistor.
     - Row bias_stability: 68.3 deg to 90.3 deg.
   * - I3
     - The conversion bench read its own start-up transient (stack margin
       -314 mV).
     - medium
     - Input steps on as reset ends (design note on the conversion start).
     - Bench conversion figures as in R1 and R2.
   * - I4
     - ff_hot headroom tighter than the plan's ss_hot table: sink 9 mV.
     - medium
     - Replica follower holds X1 at 0.357 V to 0.370 V instead of 0.326 V at
       ff_hot.
     - Bench conversion: 32.9 mV at ff_hot (xcore.xmp1p).
   * - I5
     - DAC1 charge depends on the decision history by about 0.6%.
     - medium
     - Full scale at DC from density runs; the dependence is printed for the
       model.
     - Bench dac1 prints intersymbol_pct (0.99% at tt).
   * - I6
     - The rppd share falls to 76% at 2 RC at ff_hot.
     - low
     - Share read at 0.2, 0.5 and 1.5 RC as the plan asks; X1 capacitor 12.2
       pF.
     - As R3.
   * - I7
     - Stale comments, missing reasons, CMFB sources not resized, wrong
       junction areas in the scratch copy.
     - low
     - The project's files were written with a reason for every device and
       the resized CMFB sources.
     - Reading of circuits/integrator1.spice and bias.spice.

4 Mismatch with 300 samples
===========================

``make mismatch300`` runs the dac1 and offset testbenches at tt with 300
mismatch samples. The figures below set them beside the 30-sample figures
of the sign-off. Both sets were run on the phase gates before commit
fea3d2d and were not run again on the resized gates, with which the
30-sample DAC1 mismatch of CI-9858466 reads -0.126% / +0.160%.

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples (CI-2b1fee0)
     - 300 samples
   * - offset, 3 sigma (% FS)
     - -2.04 / +2.02
     - -2.18 / +2.21 (`signoff sim`, same circuits as CI-154e334)
   * - dac1_mismatch, 3 sigma (%)
     - -0.152 / +0.158
     - -0.148 / +0.150 (`signoff sim`, circuits of commit 318a086)
   * - X1P - X1N at rest, sigma (mV)
     - 0.181
     - 0.180
   * - Smallest rppd share of the DAC1 loop (%)
     - 89.99
     - 89.81
   * - Charge after the same sign against after the other (%)
     - 0.99 (mean)
     - 0.95 to 1.04

The dac1 set took 70 minutes on 8 cores, shared with other runs
(about 7.5 core-hours). Its 300 samples give a mean mismatch of 0.001%
and a sigma of 0.050%, so the row keeps a margin of 25% at 3 sigma.

5 Crossings
===========

``make crossings`` runs the short testbenches of every block (integrator,
stability, startup, pulse_width, dac1 and phase_timing) at the corners
between the locked ones and writes doc/crossings.md. An earlier run gave
t_no of 0.296 ns at ff, 1.32 V, -40 C, under the plan's 0.3 ns, so a kit
buffer was added to the phase gates' handshake. The table was made again
from commit 9858466, with the phase gates resized for the flow's timing
(R16) and the wire loads of their routed layout. Every row is met at every
crossing, and it also lists the figures that no row judges. The smallest
t_no is 0.342 ns (ff, 1.32 V, -40 C) and the largest 0.856 ns, no reset
release gives a runt or an overlap, the smallest rppd share is 86.3%
(ss transistors with bcs passives at 105 C), and the booster loops keep at
least 69.6 deg.

6 Third round
=============

The third round reviewed the landed model and logic (R18 to R21, from a
clean-clone CI run of commit 73dbd16, eight-seed runs of the model and a
reading of the flow's timing script) and the plan's sections on the
decimation filter, flicker noise, the chopped first integrator and the RC
trim (R22 to R26, by reading and hand arithmetic). The table below keeps
each case with its fix and the testbench or run that covers it. Figures
come from run CI-2a843a8 (``bash .ci/run`` in a fresh clone of commit
2a843a8) unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - sndr_db and jitter_loss_db came from one noise and jitter seed, and
       one seed moves the loss by up to 2 dB.
     - high
     - The model bench runs 8 seeds (odd seeds 1 to 15, whose jitter draws
       from seed + 1) at each jitter, each seed's 0% and 3% runs sharing
       their noise. sndr_db is the smallest SNDR at 1% jitter and
       jitter_loss_db the mean loss. Both spreads are printed.
     - Rows sndr and jitter_loss, bench model (sndr_max_db, sndr_mean_db,
       jitter_loss_min_db, jitter_loss_max_db). sndr_db 63.5, 63.8, 61.8
       and 62.4 dB (tt, ss_cold, ss_hot, ff_hot), within 1.2 dB to 2.0 dB
       of the largest seed. Mean loss 2.59, 6.04, 4.44 and 1.14 dB.
   * - R19
     - The kit spreads RC by 21% and the width slope with it, and the loss
       grows with the slope squared, so the 1 dB stretch cannot be met at
       RC = T/10 and td = T/2.
     - medium
     - The miss stands in signoff/pending with its figures at every corner,
       and the design note on the jitter loss stretch gives the analysis.
       The RC trim is the first attempt, not yet built.
     - tools/jitter_stretch.py on the model bench logs. The slope squared
       with each corner's own floor gives 2.59, 5.83, 4.59 and 1.10 dB
       against the measured means. Pending row jitter_loss_stretch.
   * - R20
     - The flow timed each non-overlap gap as two paths from CLK with
       opposite derates, and the gap at the fast corner was short.
     - medium
     - Closed at commit fea3d2d. Each bound is timed from the last pin that
       the off and on paths share, the phase gates were resized, and the
       schematic carries the routed wire loads (design note on the
       non-overlap timing). The logic bench, which gave every cell the same
       delay and so passed a handshake that ignores DAC2, also runs with
       drawn delays (design note on the logic bench delays).
     - Rows logic_hold_slack and logic_setup_slack (R16). Row logic_bench
       with planted fault dac2_idle_ignored. Hold slack +0.006 ns, setup
       slack +0.039 ns. The logic bench made 195406 checks with 0
       failures, and 7976 failures on the planted copy (scratch run).
   * - R21
     - The comparator offset bench ramped in 10 nA steps, so it read 0 at
       every corner and the model's comparator offset was zero by
       construction.
     - low
     - The bench bisects single decisions, ten halvings of +-200 nA, and
       prints resolution_na (0.39 nA).
     - Bench model prints comparator_offset_na and
       comparator_resolution_na. It reads 0 nA with 0.39 nA resolution at
       every corner, the symmetric schematic having no offset, and
       ``make comparator-known-answer`` reads back -25 nA, -50 nA and
       -36.7 nA for 50 nA, 100 nA and 73.4 nA in one leg at tt and
       ss_cold, within the resolution.
   * - R22
     - Chopping the boosters would swap 5 to 9 pF of gate capacitance
       across X1 at every toggle.
     - high
     - Closed at commit 7b09c05. The chopper moves only the X1 sinks, the
       core's loads and the CMFB sources, with switches in series with
       their drains, and the boosters stay out. The toggle falls on CLK
       falling, where X1P - X1N holds 1.7 mV rms of the last pulse against
       7.5 mV at the rising edge, and the budget of flipped capacitance
       and switch drop is in SEAM chopped first integrator. The DAC charges
       for the model are measured with the chopper running.
     - Rows chop_conversion, chop_model_agreement and the stretch row
       chop_full_scale (bench conversion_chop), the conversion's
       stack_margin_mv in the base mode. In CI-b2a7611 the CHOP conversion tracked within 0.256% FS (tt) and 0.342% FS (ss_hot), the model agreed within 0.171% and 0.122% FS, DAC1's full scale moved by +1.335% and +1.317% (missed, pending), and the base mode's smallest stack margin at ss_hot fell from 20.3 mV to 15.8 mV (xcore.xmp1n, the load switch's drop).
   * - R23
     - Sinc3 of all ones at R = 4096 is +2^36, which a 37-bit word wraps,
       code 7 read literally needs 41 bits, and VALID restarted only on
       reset or a change of ratio.
     - high
     - rtl/decimator.sv has 38-bit registers and every word on the full
       scale of +-2^36. Code 7 holds the filter with VALID low. One restart
       condition (reset, a change of RATIO, code 7) clears the filter and
       keeps VALID low for three words, and later modes join it. OVER flags
       a word past 0.93 FS.
     - Rows decimator_bench and decimator_checks with planted fault
       decimator_comb_two_back, tests/test_sinc3.py, row decimator_chain.
       0 failures in 928409 checks, 1698 on the planted copy (scratch
       run), and 0 differing words of the transistor bitstreams at every
       corner.
   * - R24
     - A .dc offset bench sees one parked chopper state, the DAC1 asymmetry
       averages to zero by construction, and .noise is one operating point.
     - high
     - Closed at commit b2a7611. benches/offset_chop.sp takes the offset
       from the Y1 drift over two whole chop cycles with the DACs parked
       and the chopper running, and adds the offset that the unchopped
       DAC1 asymmetry leaves. benches/offset_parked.sp parks the chopper
       straight and crossed. The .noise spectra are split per device into
       the chopped part and the rest and fitted from 1 Hz, the model chops
       only the first, each flicker process starts at its stationary
       variance, and every reading-noise figure gives its record length.
     - Rows chop_offset, chop_offset_slow, the stretch row
       chop_offset_goal, row chop_unchopped_slow with planted fault
       load_chop_inverted, tests/test_model_noise.py, Readings of the SEAM
       model and the drift records. In CI-b2a7611 the CHOP offset was -1.005 / +1.032% FS at tt (30 samples) and -0.860 / +0.629% FS at ss_hot (8), about half of the base mode's, against the goal of a tenth (missed, pending, three attempts in the design note on the CHOP mode offset residual), and the offset left in place was -0.104 / +0.067% FS. The model's noise test holds the fit within 0.52 dB at 2.5, 25 and 250 kHz.
   * - R25
     - A trim target of S at most 0.04 leaves 1.6 dB to 2.1 dB of loss.
     - medium
     - The trim will hold RC at T/10, and the design note on the jitter
       loss stretch records why 1 dB stays out of reach.
     - None yet beyond tools/jitter_stretch.py.
   * - R26
     - Every row in a second mode, a 30-sample transient offset at four
       corners and an 8-code trim search would take CI to 45 to 65
       minutes.
     - medium
     - The base mode stays whole in CI. The CHOP rows run at tt and ss_hot
       (offset_chop with 30 and 8 samples, offset_parked with 8,
       conversion_chop), and ``make chop``, ``make drift``, ``make
       drift-chop`` and ``make readings`` hold the full sweeps with
       committed records. The TRIM mode is not built.
     - The README's table of bench times. CI-b2a7611 took 63 minutes with the CHOP rows, about 80 bench core-minutes of them, and two cores running make drift-chop for its first half hour. CI-e33c476 and CI-c68071b took 70 and 73 minutes with nothing else running, the base-mode conversion about 30 minutes a corner. Pending row ci_time.

7 Later findings
================

A finding filed against the landed documents is kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - An input near full scale held through reset makes the first valid
       words read up to full scale, because both integrators saturate.
     - medium
     - Datasheet sections 2, 5 and 8 and the README state it.
     - None. No run measures recovery from reset.
