.. ---------------------------------------------------------------------------
.. model.rst    real-number model of the SEAM loop
.. ---------------------------------------------------------------------------

==========================
SEAM real-number model
==========================

1 Design
========

``model/seam_model.sv`` is a real-number SystemVerilog model of the SEAM loop,
run in Icarus Verilog (``iverilog -g2012``). It advances once a clock period.
On each rising edge of ``clk`` it decides, and then computes the states of
both integrators at the next rising edge from the input charge and the two
DAC pulses of the period. Every value comes from the block testbenches at
the corner being modelled, through plusargs written by ``seam/model.py``.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Dir
     - Description
   * - clk
     - in
     - clock, one step of the model on each rising edge
   * - rst_n
     - in
     - low clears both states and holds Q and QB at 0
   * - q, qb
     - out
     - decision and its complement, DECISION_DELAY_NS after the rising edge

Note that the transistor comparator drives Q low and QB high in reset
(XMRQ and XMRB), not both low. The phase gates park both DACs while RST_N is
low whatever Q and QB are, so the difference is not seen by the loop.

2 Loop equations
================

The states are the differential Y voltages a leg, y1 and y2, at the rising
edge of period n, where the decision v(n) is taken (Q = 1 when gm2 y2 exceeds
the comparator offset). Both DACs fire in the low half of the period, steered
by v(n). A decision of 1 takes charge out of X+ and puts it into X-, so a
positive input gives a ones density of (1 + u)/2.

Over period n the input adds Q_in and DAC1 adds d1, whose charge centroid
lies at c T after the edge. Integrator 1 gives

   y1(n+1) = a1 y1(n) + (Q_in + d1) / C1

and integrator 2 integrates gm1 y1(t) over the period, whose mean is
y1(n) + (Q_in / 2 + d1 (1 - c)) / C1, so that

   y2(n+1) = a2 y2(n) + (gm1 T mean(y1) + d2) / C2

The leak factors are a = exp(-T / (R C)) from the node resistance and
capacitance at Y. A pulse of width w that ends at the period's end and decays
with RC has its centroid at c T = T - w + RC (1 - s), where s is its charge
change per width change. For the plan's values (td = T/2, RC = T/10) this is
about 0.6 T. With DAC1 at one full-scale charge, DAC2 at 0.4, gm1 T / C1 =
1/4 and c = 0.6, the loop filter from v to y2 is -(2z - 1) / (4 (z - 1)^2),
and with the comparator's effective gain the noise transfer is (1 - z^-1)^2.
The step was checked against a continuous-time integration of the same loop
with exponential pulses, which agreed within 2 uV on y2.

3 Parameters
============

The model bench runs the parameter testbenches below at its corner through
the signoff header and netlist, side by side on three threads. Nothing is
kept between runs or shared with another bench.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Testbench
     - Figure
   * - DAC1 charge by sign and previous sign, memory charge and decay
     - dac1 (full-scale runs)
     - charge_*_fc, heavy_window_*_fc, light_window_*_fc, dc_full_scale_ua
   * - DAC2 charge by sign and previous sign
     - dac2
     - dac2_*_fc
   * - Charge change per width change of each DAC
     - pulse_width
     - dac1_signed_pct, dac2_signed_pct, tau_ns
   * - Node resistance at Y1 and Y2
     - integrator
     - y1_node_mohm, y2_node_mohm
   * - C and gm of each integrator, swing held
     - loop_filter
     - y1_pf, y2_pf, int1_gm_us, int2_gm_us, y*_high_mv, y*_low_mv
   * - Input noise
     - loop_noise
     - inband_noise_na, rppd_noise_share_pct
   * - Comparator offset, by bisection to 0.39 nA
     - comparator_offset
     - comparator_offset_na, comparator_resolution_na

A DAC1 pulse leaves X1 recovering for several periods, so its charge depends
on more than the previous decision. Each pulse is given the table entry of
its sign and previous sign plus a memory charge times the older signs, each
weighted by a decay per period. The table, memory charge and decay are fitted
to the twelve pulse charges of the alternating, heavy and light runs of the
dac1 testbench, so the DC full scale that the model gives is the one that
testbench measures. DAC2 keeps its measured table with no memory.

The width law is an exponential whose slope at the nominal width is the one
that the pulse_width testbench measures, so it only interpolates around that
slope. A slope at or below zero is taken as a straight line. The rectangular
DAC of the same charge, whose charge is proportional to its width, is the
``rectangular`` plusarg. Width jitter is Gaussian, seeded, one value a period
for both DACs, as a share of the nominal width. The states clip at the swing
each integrator holds, read from DC sweeps as the Y level at which the slope
has fallen to 5% of its peak.

The noise of a clocked circuit is estimated here from .noise, with the clock
parked and the DACs in reset. The loop_noise testbench, which shares the
circuit of loop_filter (benches/loop_fixture.spice), runs on Sparse because
KLU has no .noise, and starts from the operating point that KLU finds,
given as a .nodeset of every node, because Sparse lost it at ss_cold once
the chopper was in the netlist. It writes every source's spectrum from 1 Hz
to 400 kHz. Each source is referred to the input and assigned to the
chopped part (integrator 1's sinks, loads and CMFB sources with their rppd,
and the chopper) or to the rest, matched by connection, and each part is
fitted as S_w (1 + f_c / f) from 1 Hz to 250 kHz. The model adds the summed
white levels as a seeded charge a period. Each part's flicker noise is six
first-order processes with poles from 1 Hz to 100 kHz, each started at its
stationary variance, and tests/test_model_noise.py holds the model's
spectrum within 1 dB of the fit at three frequencies a decade apart. In
CHOP mode the chopped part alternates in sign each period. The testbench
also prints ngspice's band total from 1 kHz, whose band stops at 224 kHz,
and the share of the input-referred noise power made by the rppd
resistors.

4 Results
=========

The model bench runs the tone at -6 dBFS with 0%, 1% and 3% width jitter
for eight seeds, the odd numbers from 1 to 15. The jitter of seed n is
drawn from seed n + 1, so no two runs share a sequence, and a seed's three
runs share its noise sequence. sndr_db is the smallest SNDR of the eight
at 1% jitter, and jitter_loss_db the mean of the eight losses from 0% to
3%. The table below gives the model bench at each corner in run
CI-2a843a8 (``bash .ci/run`` in a fresh clone of commit 2a843a8), on the
extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR at -6 dBFS, 1% jitter, smallest of 8 seeds (dB)
     - 63.5
     - 63.8
     - 61.8
     - 62.4
   * - SNDR at -6 dBFS, 1% jitter, mean of 8 seeds (dB)
     - 64.2
     - 64.5
     - 62.5
     - 62.9
   * - SNDR at -6 dBFS, 1% jitter, largest of 8 seeds (dB)
     - 65.5
     - 65.4
     - 63.2
     - 64.0
   * - SNDR loss from 0% to 3% jitter, mean of 8 seeds (dB)
     - 2.59
     - 6.04
     - 4.44
     - 1.14
   * - Loss, smallest to largest seed (dB)
     - 1.68 to 4.56
     - 4.72 to 6.87
     - 3.13 to 5.78
     - -0.10 to 2.06
   * - DAC1 width slope used (% per 1%)
     - 0.055
     - 0.089
     - 0.091
     - 0.037
   * - In-band input noise (nA rms)
     - 2.17
     - 1.91
     - 2.25
     - 2.41
   * - Comparator offset / resolution (nA)
     - 0 / 0.39
     - 0 / 0.39
     - 0 / 0.39
     - 0 / 0.39
   * - Y1 peak at -6 dBFS, largest of 8 seeds / swing held (mV)
     - 46.3 / 204
     - 45.0 / 138
     - 47.9 / 172
     - 48.1 / 257
   * - Y2 peak at -6 dBFS, largest of 8 seeds / swing held (mV)
     - 47.8 / 189
     - 47.3 / 173
     - 42.7 / 162
     - 55.4 / 198

The largest stable DC input and the overload recovery at each corner are in
``doc/overload.md``, which ``make overload`` writes. ``make spectrum`` writes
the long spectra, SNDR against input level, SNDR against width jitter for
the exponential and rectangular DACs, and the DC transfer as CSV files under
``build/model/spectrum``.

5 Known answer
==============

With the ideal parameter set of ``seam.model.ideal_parameters`` (exact
charges of 312.5 fC and 125 fC, gm1 T / C1 = 1/4, c = 0.6, no leakage, noise,
offset, jitter or clipping) the decoded DC inputs of -0.5, 0, 0.3 and +0.5 FS
read back within 0.002 FS, and the bitstreams equal those of the same
equations written again in Python. The SNDR at -6 dBFS over 2^14 bits is
69.8 dB. The tests in ``tests/test_model.py`` hold these cases.
