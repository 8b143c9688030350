.. ---------------------------------------------------------------------------
.. failure_chop_residual.rst    CHOP offset left by the chopper switches
.. ---------------------------------------------------------------------------

========================================
Design note: CHOP mode offset residual
========================================

1 Failure
=========

The chopper was expected to leave a tenth of the base mode's offset or
less. The first 30-sample run of the offset_chop testbench at tt (working
tree before commit 7b09c05, extracted core, the other blocks from their
schematics) gave a CHOP offset of 0.89% FS at 3 sigma against 2.04% FS in
the base mode, so the chopper removes only about half of the offset. The
static part of the chopper works: with the chopper parked straight and
then crossed, half the sum of the two offsets (the devices the chopper
leaves in place) is 0.07% FS at 3 sigma, and a known 100 nA imbalance at a
sink drain or at a load drain is suppressed to 1.3% and 2.4% of its base
offset in CHOP mode (nominal tt, scratch runs). The residual therefore
comes from the toggling itself.

2 Cause
=======

Each toggle turns one switch of every pair off and the other on. The
channel charge of a switch that turns off leaves partly through the
source-drain node (D1 or L1), which the current source behind it cannot
absorb, so that share ends on the other leg's X1 or Z1 node through the
partner switch. With matched switches the two switches of a pair move
equal charges in opposite directions each chop cycle; any mismatch between
them leaves a net charge each cycle, a DC current into Y1. The switches are
0.13 um long, and the kit draws a 2 nm length error once per instance,
which is 1.5% of the channel charge (about 35 fC for a sink switch and 90
fC for a load switch), against some 2 fC a cycle needed for the residual
seen. The flip of each drain node between the two legs adds the product of
its capacitance and the I R_on mismatch of the pair, which grows as the
switches shrink.

The same sample (tt sample 3 of that run, base offset +0.51% FS, CHOP
offset -0.48% FS) was rerun with changes, each a scratch run:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change
     - CHOP offset (% FS)
   * - as built
     - -0.48
   * - chopper switches without mismatch (kit parameter mm_ok=0)
     - +0.06
   * - ideal gate drive, 50 ps edges, both pairs together
     - -0.61
   * - ideal gate drive, break-before-make by 0.3 ns
     - -0.61
   * - ideal gate drive, make-before-break by 0.3 ns
     - -0.88
   * - ideal gate drive, 3 ns edges
     - -0.38
   * - loads only chopped (sinks held straight), ideal drive
     - -0.17 against +0.29 expected from the parked states
   * - sinks only chopped (loads held straight), ideal drive
     - +0.13 against +0.22 expected from the parked states

Removing the switches' mismatch removes the residual, and no drive timing
removes it, so the cause is the switches and not the phase logic.

3 Attempts
==========

Each attempt ran offset_chop at tt with 30 samples (fixed seeds 1 to 30).
A few samples of the first runs failed their transient operating point,
which the rounded input trim now avoids, so each figure gives the samples
it used.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Attempt
     - Samples
     - CHOP offset, 3 sigma (% FS)
     - Base offset, 3 sigma (% FS)
   * - 1: sink switches 48 um and load switches 128 um, NAND2 and NOR2
       drivers
     - 27
     - 0.89
     - 2.04
   * - 2: switches halved (24 um and 64 um), same drivers
     - 26
     - 0.76
     - 1.81
   * - 3: sizes of attempt 1, the phase logic's inv_8 and buf_8 drivers
       with a short overlap at mid-rail
     - 22
     - 0.89
     - 1.63

Halving the switches gains about 15%, within the spread of 26 samples,
and costs half the headroom that the load switches leave at ss_hot, so
the design keeps attempt 3. The goal stays out of reach of this chopper,
whose switches would have to match about four times better. The stretch
row chop_offset_goal prints the figure and the miss stands in
signoff/pending.

4 Next
======

A smaller residual needs switches whose mismatch does not scale with their
channel charge, for example switches split into interleaved instances
that share each pair's drain node, or a chopper that moves the sources'
own degeneration nodes, where the switched current is smaller. Neither has
been simulated.
