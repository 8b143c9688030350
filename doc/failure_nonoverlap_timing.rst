.. ---------------------------------------------------------------------------
.. failure_nonoverlap_timing.rst    phase non-overlap short at the fast corner
.. ---------------------------------------------------------------------------

==============================================
Design note: non-overlap short at fast corners
==============================================

Symptom
=======

Row logic_hold_slack read -0.132 ns in the flow run of commit 73dbd16. The
flow's smallest gap between a phase turning off and the next turning on
was 0.168 ns (FB1S off to PREB on) at the fast Liberty corner (ff, 1.32 V,
-40 C) with the 5% derates, against the 0.3 ns that the DAC switches need.
The transistor testbench phase_timing gave 0.308 ns at the same
condition, so the two disagreed on whether the gates met their window.

Cause
=====

Two causes were found, one in the timing script and one in the schematic.

The script timed each gap as two paths from CLK with opposite derates,
although the on edge follows the off edge through the handshake and both
share the path from CLK to the driver of the phase that turns off. The
derates on that shared part added about 0.06 ns of spread. Timed from the
last pin that the two paths share, the same gates gave 0.227 ns.

The schematic carried an estimated 5 fF of wire on every inner net. The
routed layout of the same cells has 0.2 fF to 7 fF, most nets under 2 fF.
With the routed values in place of the estimate, phase_timing at ff,
1.32 V, -40 C gave 0.265 ns instead of 0.308 ns, within 0.01 ns of the
Liberty figure for the same pair without derates. The estimate had made
the handshake slower and hidden a real shortfall, so the flow was right.

The gaps also spread because PRE and PREB differ by one inversion from
CLK, and because FB1 and FB2 drive loads of different size. The window
allows the slow gap 3.3 times the fast one, while the handshake's own
delay changes by 2.9 times between the Liberty corners with the derates,
so the skews had to be taken out before delay could be added.

Fix
===

The flow script now takes each bound from the last pin shared by the off
path and the on path, for every phase that the on edge waits for, and
keeps the tightest (flow/timing.tcl). The schematic carries the routed wire
capacitance of each inner net, rounded up to 0.5 fF. The gates were
resized and three delay stages added as attempt 4 below describes. The
flow then gives 0.306 ns to 0.961 ns over all 16 pairs at the two Liberty
corners with their derates (hold slack +0.006 ns, setup slack +0.039 ns),
and phase_timing on the transistors with the routed wire loads gives
0.342 ns at ff, 1.32 V, -40 C and 0.855 ns at ss, 1.08 V, 125 C.

Attempts
========

Each attempt was judged by the flow's two slack figures (``signoff sim
signoff/seam.toml flow``, or flow/run_flow.py on a scratch copy) and, for
the last two, by phase_timing on the transistors. The figures of the
table are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Hold slack, smallest fast gap
     - Setup slack, largest slow gap
   * - 0
     - Gates of commit 73dbd16, gaps from CLK
     - -0.132 ns, 0.168 ns
     - +0.104 ns, 0.896 ns
   * - 1
     - Gaps from the last shared pin, same gates
     - -0.073 ns, 0.227 ns
     - +0.104 ns, 0.896 ns
   * - 2
     - Sizing for balance: FB2 drivers inv_2, then FB1 inv_8 with FB2 inv_4;
       PRE driver inv_4; clock_n as inv_1, nor2_1 and nor2_2; PREB driver
       inv_2; a delay cell for the handshake buffer. Best of these (FB1
       inv_8, FB2 inv_4, clock_n nor2_2, two buffers)
     - -0.036 ns, 0.264 ns
     - +0.122 ns, 0.878 ns
   * - 3
     - Delay in both halves: a third buffer before precharge, xfeedback as
       nor3_1, PRE driver inv_1, PREB driver inv_8, clock_n inv_1
     - +0.003 ns, 0.303 ns
     - +0.001 ns, 0.999 ns
   * - 4
     - As 3 with xfeedback back to nor3_2, because nor3_1 left the whole
       modulator without an operating point at ss_cold (design note on the
       cold operating point); precharge sensed by nor2b_1 and an inverter,
       precharge_busy on the nor3 input next to VDD, nor2_2 sensing gates,
       clock_n inv_4
     - +0.006 ns, 0.306 ns
     - +0.039 ns, 0.961 ns

The margins of attempt 4 are small because the window is close to what
static gates can hold over the two Liberty corners. A change of any cell
in the phase gates moves the routing, which moved single gaps by up to
0.03 ns in these runs, so every change to circuits/phase_gates.spice needs
a flow run before it is kept.
