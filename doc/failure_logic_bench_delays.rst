.. ---------------------------------------------------------------------------
.. failure_logic_bench_delays.rst    logic bench blind to relative delays
.. ---------------------------------------------------------------------------

============================================
Design note: logic bench blind to delays
============================================

Symptom
=======

A copy of the phase gates whose handshake ignores DAC2 (the busy NAND
xdac_busy with its DAC2 input tied high) passed the logic bench with 0
failures in 33866 checks. Precharge then waits for DAC1's switches alone,
and can start while DAC2's are still on.

Cause
=====

The bench gave every kit cell output the same delay of 0.02 ns. DAC1's
and DAC2's drivers then switch together, so no order that depends on
which DAC is the slower could be seen.

Fix
===

benches/logic.py keeps the equal-delay run unchanged and adds six runs
with drawn delays. Each of three fixed seeds draws every instance's delay
from 0.01 ns to 0.1 ns and runs twice, once with DAC1's drivers (xfb1s,
xfb1c) and once with DAC2's (xfb2s, xfb2c) 1 ns slower, which is longer
than the whole busy chain and stands for the switch gates that the cell
models do not carry. The non-overlap checks take the run's smallest cell
delay as the least gap. The copy that ignores DAC2 is now the planted
fault dac2_idle_ignored. The bench read 7976 failures on it (``python3
benches/logic.py`` on a patched scratch copy), while the phase gates as
drawn gave 0 failures in every run, 195406 checks in all, in run
CI-2a843a8 (``bash .ci/run`` in a fresh clone of commit 2a843a8).

The drawn runs rest on three conditions of the design, which the
equal-delay run never exercised.

1. The two halves of the steering are mirror images (xq_n and xqb_n, the
   select gates, the steering NANDs, the FB drivers of each DAC), each
   cell with the load of its twin, so each pair shares one draw. Drawn
   apart, a reversal of Q inside the feedback phase overlaps the two sides
   of a DAC, because the steering's break-before-make is the one inverter
   on Q or QB.
2. Q and QB move no sooner than 0.2 ns after CKC rises, because the
   steering relies on feedback ending before they move. The flow times
   the same condition against the comparator's fastest decision (0.346 ns
   after CLK, flow/phase_gates.sdc) in its steering hold check, and the
   fastest decision seen on the transistors was 0.28 ns after CKC (ff_hot,
   5 uA input), so the margin over 0.2 ns is small.
3. With drawn delays the straight phase of one DAC can overlap the
   crossed phase of the other when Q reverses inside the feedback phase.
   That shorts no DAC, so the drawn runs check each DAC's own two sides,
   and the equal-delay run keeps the check across both DACs.

With every instance drawn apart and Q moving at the CLK edge, as in the
equal-delay run, the drawn logic gave 161 failures over the three seeds.
With the pairs sharing a draw, 80 failures were left in seed 1, all from Q
moving at the CLK edge, and with Q moved as in condition 2 there were none.
Adding the 1 ns driver load with the check across both DACs gave 270
failures, all from one DAC's straight phase overlapping the other's
crossed phase (these intermediate benches were scratch copies, not kept).

In a scratch run of seeds 1 to 30 (60 runs with drawn delays) the drawn
logic gave 0
failures and the copy that ignores DAC2 failed in every run, so the three
committed seeds were not picked for luck.
