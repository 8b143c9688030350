.. ---------------------------------------------------------------------------
.. datasheet.rst    SEAM modulator datasheet
.. ---------------------------------------------------------------------------

===========================================================
SEAM current-input continuous-time sigma-delta modulator
===========================================================

1 Design
========

SEAM is a second-order, single-bit, continuous-time sigma-delta modulator
for IHP SG13G2. It converts a differential input current of up to 10 uA
peak, sampled at 32 MHz, over a 250 kHz band (OSR 64). Both feedback DACs
are half-delayed return-to-zero exponential DACs. A cap_cmim capacitor is
precharged to VREFP - VREFN while CLK is high and discharges through rppd
resistors into the integrator input while CLK is low, with RC = T/10. The
fed-back charge then depends on the pulse width only through the tail left
at the end of the pulse, so width jitter of the clock barely moves it
(J. San Pablo et al., "Continuous-time sigma-delta modulator with
exponential feedback for reduced jitter sensitivity", sections II and
III.B).

The block diagram is shown below.

::

              INP/INN (input current)
                 |
                 v            x1/4 (current)                i2
   DAC1 --> [ INTEGRATOR 1 ] -------------> [ INTEGRATOR 2 ] ----> [ COMPARATOR ] --> Q/QB
   100 uA pk  X1 held by boosted   DAC2 -->  regulated cascodes     preamp, latch      |
     ^        cascodes, 19 pF      40 uA pk  6.5 pF a leg                              |
     |        a leg                  ^                                                 v
     +-------------------------------+----------- [ PHASE GATES ] <--- CLK, RST_N    DOUT
          PRE while CLK high, FB while CLK low, steered by Q and QB
   BIAS: 0.65 (VREFP - VREFN) across a 52 k rppd replica, 10 uA units, start-up

Integrator 1 holds its input nodes X1P and X1N near 0.36 V with boosted
cascodes, so the input current and the DAC1 charge flow into its 19 pF
legs. Its output transconductor feeds a quarter of its current into
integrator 2, which DAC2 also drives. The comparator decides on the rising
edge of CLK. The phase gates make the precharge (PRE, PREB) and steered
feedback phases (FB1S, FB1C, FB2S, FB2C) of both DACs from CLK, with a
handshake that keeps them apart, and capture DOUT on the falling edge of
CLK. Q = 1 when the loop filter output is positive, and both DACs then take
charge out of X+, so a DC input u (in full scale) gives a ones density of
(1 + u)/2 and decodes as 2p - 1.

The DAC switches, both DAC capacitors and resistors and the integrator 1
input current sources are drawn as one core in common centroid
(`layout/seam_core.py`). The other blocks are schematics.

2 Ports
=======

The ports of the subcircuit seam (circuits/seam.spice) are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - VREFP, VREFN
     - input
     - DAC references, 0.9 V and 0.1 V, each through 100 ohm in the
       testbenches
   * - INP, INN
     - input
     - differential input current, sunk from INN and sourced into INP for a
       positive input; the testbenches load each with 1 Mohm and 2 pF
   * - CLK
     - input
     - 32 MHz clock, 50% duty; DAC precharge while high, feedback while low
   * - RST_N
     - input
     - active-low reset; release is taken on the next rising CLK. The DACs
       are parked while RST_N is low, so an input present during reset
       saturates both integrators (section 5).
   * - DOUT
     - output
     - bitstream, valid from each falling CLK edge to the next
   * - CHOP
     - input
     - static mode select; low gives the base mode, high chops the first
       integrator's sources (section 9)

3 Operating conditions
======================

The conditions under which the figures of section 4 were simulated are
listed below. The corners are those of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors
     - VDD (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - ss_cold
     - slow
     - worst case
     - 1.08
     - -40
   * - ss_hot
     - slow
     - worst case
     - 1.08
     - 105
   * - ff_hot
     - fast
     - best case
     - 1.32
     - 105

4 Results
=========

The figures below come from run CI-2a843a8 (``bash .ci/run`` in a fresh
clone of commit 2a843a8, 2026-12-23), which signed off both
configurations with SIGNOFF PASS. The column "Kind" says what was
simulated. "Extracted" means that the drawn core (both DACs and the
integrator 1 sources) was simulated from its extraction with the other
blocks as schematics, "schematic" that the block or the whole modulator
was simulated from its schematics with the core extracted, and "model"
that the real-number model ran with the parameters that the same run
measured on the transistors at that corner. Offsets and the DAC1
mismatch are the mean plus and minus 3 sigma of 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Kind
   * - Input offset (% FS)
     - +-8 (+-4 stretch)
     - -2.04 / +2.02
     - -1.77 / +1.78
     - -1.60 / +1.58
     - -2.39 / +2.34
     - schematic
   * - DAC1 charge mismatch (%)
     - +-0.2
     - -0.126 / +0.160
     -
     -
     -
     - extracted
   * - DAC1 charge change per 1% width, core alone (%)
     - 0.15
     - 0.051
     - 0.093
     - 0.091
     - 0.027
     - extracted
   * - DAC1 charge change per 1% width, in the modulator (%)
     - 0.15
     - 0.055
     - 0.089
     - 0.091
     - 0.037
     - extracted
   * - DAC2 charge change per 1% width (%)
     - 0.15
     - 0.029
     - 0.104
     - 0.088
     - 0.004
     - extracted
   * - Integrator 1 DC gain (dB)
     - 40 min.
     - 62.8
     - 64.7
     - 55.6
     - 58.9
     - schematic
   * - Integrator 2 DC gain (dB)
     - 40 min.
     - 56.6
     - 49.8
     - 49.6
     - 50.7
     - schematic
   * - Peak SNDR, -6 dBFS, 1% width jitter, smallest of 8 seeds (dB)
     - 56 min.
     - 63.5
     - 63.8
     - 61.8
     - 62.4
     - model
   * - SNDR loss, 0% to 3% width jitter, mean of 8 seeds (dB)
     - 1 (stretch)
     - 2.59
     - 6.04
     - 4.44
     - 1.14
     - model
   * - Power at 1.2 V, 27 C, supply and references (mW)
     - 1.5
     - 0.975
     -
     -
     -
     - schematic
   * - Tracking error of the decoded means at -0.5, 0, +0.5 FS (% FS)
     - 2
     - 0.159
     - 0.134
     - 0.159
     - 0.195
     - schematic
   * - Model against transistors, decoded means (% FS)
     - 2
     - 0.098
     - 0.073
     - 0.024
     - 0.110
     - model and schematic
   * - DAC2 charge over DAC1 charge
     - 0.3 to 0.5
     - 0.408
     - 0.403
     - 0.412
     - 0.411
     - extracted
   * - Full scale, DAC1 charge a period at DC over T (uA)
     -
     - 11.26
     - 12.09
     - 12.09
     - 10.33
     - schematic
   * - Input noise in band, 1 kHz to 250 kHz (nA rms)
     -
     - 2.17
     - 1.91
     - 2.25
     - 2.41
     - schematic, .noise
   * - CMFB 1 phase margin (deg)
     - 45 min.
     - 64.0
     - 70.0
     - 70.7
     - 60.5
     - schematic
   * - CMFB 2 phase margin (deg)
     - 45 min.
     - 63.0
     - 69.5
     - 70.8
     - 60.7
     - schematic
   * - Bias loop phase margin (deg)
     - 45 min.
     - 79.4
     - 90.3
     - 77.9
     - 68.3
     - schematic
   * - Start-up current, ramped over on-state start
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - schematic
   * - Start-up settling (us)
     - 10
     - 0.64
     - 3.25
     - 2.42
     - 0
     - schematic
   * - Phase non-overlap at the switch gates (ns)
     -
     - 0.52 to 0.58
     - 0.83 to 0.94
     - 0.84 to 0.94
     - 0.38 to 0.42
     - schematic

Full scale follows cap_cmim, so the absolute gain moves by up to 8% from
tt across the corners and is left to the system calibration, like the
offset. The SNDR loss with jitter is missed at every corner and is
discussed in section 6.

The phase logic is judged once, in Icarus with the kit's cell models and
in the kit's OpenROAD flow, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Limit
     - Figure
   * - Logic testbench failures, reset test included
     - 0
     - 0 of 195406 checks
   * - Setup slack at the slow and fast Liberty corners, 5% derate (ns)
     - 0 min.
     - +0.039
   * - Hold slack at the slow and fast Liberty corners, 5% derate (ns)
     - 0 min.
     - +0.006
   * - Detailed-route violations
     - 0
     - 0

The setup and hold slacks hold every pair of phase outputs between 0.3 ns
and 1 ns apart, with the DAC switch gates as their loads. The logic
testbench runs once with every cell at the same delay and six times with
each cell's delay drawn from 0.01 ns to 0.1 ns (three seeds, each with
either DAC's drivers 1 ns slower). The row DAC2 charge over DAC1 charge is
the project's own. The model's SNDR at tt stays within 1 dB of its value
at 0.4 from about 0.25 to 0.55.

5 Overload
==========

A second-order single-bit loop is stable only below full scale. The model
of each corner, with the parameters of run CI-9858466, was run at DC
inputs from 0.8 FS to 1.2 FS for 8192 periods each, with its noise and 1%
width jitter (``model/overload.py``, record in doc/overload.md). The
largest input at which neither integrator reached the swing its circuit
holds, and the time to recover from 1.2 FS held for 2048 periods to 0.5
FS, are listed below (model).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest stable DC input (FS)
     - Largest stable DC input (uA)
     - Recovery (periods)
     - Recovery (us)
   * - tt
     - 0.93
     - 10.5
     - 27
     - 0.84
   * - ss_cold
     - 0.93
     - 11.2
     - 19
     - 0.59
   * - ss_hot
     - 0.95
     - 11.5
     - 23
     - 0.72
   * - ff_hot
     - 0.93
     - 9.6
     - 32
     - 1.00

At ff_hot the stable range ends at 9.6 uA, below the 10 uA peak that the
transducers can deliver. Inputs above it must be limited before the
modulator or recovered from as above.

An input present during reset saturates both integrators, because the DACs
are parked and feed back nothing. After release the loop removes that
charge at only 1 - u of a full-scale charge a period, where u is the input
over full scale, so DOUT stays at all ones (or all zeros) until the
integrators recover, which takes longer as the input nears full scale. The
recovery times above start from an overload with the loop running and do
not apply to reset. With an input near full scale held through reset, the
first valid words at R = 64 read high, the first up to full scale. No run
of the project measures the recovery from reset.

6 Limits of the estimates
=========================

The noise estimate comes from a .noise run of the loop filter with the
clock parked and reset asserted, with each DAC standing as the resistor
1/(f C) that it presents at X. ngspice has no periodic noise analysis and
its devices are silent in transient, so the noise of the clocked circuit
is an estimate. The model adds it as a seeded Gaussian charge a period,
white over the band. Flicker noise is part of the .noise total but is not
shaped in the model, so readings much slower than 1 kHz will see more
noise than the model gives.

Jitter enters the model as width jitter only. Each period's pulse width
is drawn from a seeded Gaussian with the stated RMS share of the nominal
width, and the charge follows the width slope that the pulse_width
testbench measured at the corner. Jitter of the decision instant and of
the precharge is not modelled.

The SNDR figures and the jitter loss are taken over eight noise and
jitter seeds, the SNDR as the smallest and the loss as the mean, because
one seed moves the loss by up to 2 dB. The loss grows with the square of
the width slope, which follows RC as rppd and cap_cmim spread over the
corners, so the 1 dB stretch limit is missed at every corner. Even at RC =
T/10 exactly, the slope of 0.034 gives 1.16 dB at the tt noise floor
(design note on the jitter loss stretch).

The transistor figures use the schematic's estimated wire loads for every
block except the drawn core and the phase gates, whose inner nets carry
the routed capacitance of the flow's layout.

7 Curves
========

The curves below are written by ``tools/datasheet_plots.py`` (``make
datasheet``) from the model runs of ``make spectrum`` on the parameters of
run CI-9858466 and from the conversion runs of CI-9858466.

The output spectrum at -6 dBFS with 1% width jitter, 2^16 points at tt
(model), shows the tone and the second-order noise shaping above the
250 kHz band.

.. image:: datasheet_spectrum.png

SNDR against input level peaks at 63.8 dB to 66.1 dB over the corners
near -4 dBFS and falls at 0 dBFS, where the loop overloads (model).

.. image:: datasheet_sndr_level.png

SNDR against width jitter at tt compares the exponential DAC with a
rectangular DAC of the same charge (model). At 1% jitter the exponential
DAC loses under 1 dB, the rectangular one about 14 dB.

.. image:: datasheet_sndr_jitter.png

The DC transfer gives the model at tt as a line and the decoded means of
the transistor runs at every corner as points. The model rails beyond
0.93 FS (section 5).

.. image:: datasheet_dc_transfer.png

The drawn core, 148.6 um by 346.1 um, with both DACs and the integrator 1
sources in common centroid, passes the kit's DRC deck and matches its
schematic in LVS (30 devices, 18 ports).

.. image:: seam_core.png

8 Decimation filter
===================

The decimation filter (``rtl/decimator.sv``) turns the bitstream into
words. It is a sinc3 Hogenauer filter matched to the second-order loop.
Three integrators run at the clock rate on DOUT taken as +1 or -1, and
three combs run at the output rate. The ratio R = 64 x 2^k is selected by
RATIO. Every register has 38 bits, and each ratio's word is shifted onto
the same full scale of +-2^36, so that all ones reads exactly +2^36 and
all zeros -2^36 at every ratio. The integrators wrap modulo 2^38, which
the combs undo. It is synthesisable SystemVerilog and goes through the
kit's OpenROAD flow at 32 MHz.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - the modulator's 32 MHz clock; DOUT is sampled on the rising edge
   * - RST_N
     - input
     - active-low asynchronous reset
   * - DOUT
     - input
     - the modulator's bitstream, launched on the falling CLK edge
   * - RATIO[2:0]
     - input
     - decimation ratio, from the CLK domain; codes 0 to 6 give R = 64 to
       4096, and code 7 holds the filter with VALID low
   * - CHOP
     - input
     - the modulator's mode, from the CLK domain; any change restarts the
       filter
   * - DATA[37:0]
     - output
     - signed word, +-2^36 at full scale
   * - VALID
     - output
     - high for one CLK period with each settled word
   * - OVER
     - output
     - high with VALID when the word's magnitude passes 0.93 FS, the
       smallest of the corners' largest stable DC inputs (section 5)

A restart clears the whole filter on reset release, on any change of
RATIO or CHOP and while code 7 is selected. The first three words after a restart
have VALID low, so no word is marked valid before the filter has settled.
A word is strobed three CLK periods after the edge that sampled its last
bit, and the first valid word comes 4R + 3 periods after the first rising
CLK edge with RST_N high. VALID does not wait for the modulator to recover
from reset, so with an input near full scale present during reset the first
valid words read high, up to full scale (section 5). Apply the input after
reset release, or discard those words. The modes are listed below.

.. list-table::
   :header-rows: 1

   * - RATIO
     - R
     - Output rate (kHz)
     - First valid word after reset, input applied at release (us)
   * - 0
     - 64
     - 500
     - 8.09
   * - 1
     - 128
     - 250
     - 16.09
   * - 2
     - 256
     - 125
     - 32.09
   * - 3
     - 512
     - 62.5
     - 64.09
   * - 4
     - 1024
     - 31.25
     - 128.09
   * - 5
     - 2048
     - 15.6
     - 256.09
   * - 6
     - 4096
     - 7.8
     - 512.09
   * - 7
     - hold
     - none
     - none

The testbench replays bitstreams of the model at DC inputs from -0.95 FS to
+0.95 FS, a -6 dBFS tone, all ones and all zeros past the integrators'
wrap at every ratio, code 7, a ratio change and a reset within a word, and
compares every word, VALID and OVER with the golden model in
``seam/sinc3.py``. In run CI-2a843a8 it made 928409 checks with 0
failures, reset test included.

The flow's figures in run CI-2a843a8 are listed below (routed, at the
kit's slow and fast Liberty corners with a 5% derate, one routing for
both).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow corner
     - Fast corner
   * - Setup slack (ns)
     - 0 min.
     - +9.01
     - +12.29
   * - Hold slack (ns)
     - 0 min.
     - +0.297
     - +0.129
   * - Detailed-route violations
     - 0
     - 0
     - 0
   * - Cell area (um2)
     - 
     - 41406
     - 41406
   * - Power (mW)
     - 
     - 0.63
     - 0.96

Power is the flow's estimate with OpenSTA's default activity of 0.1
transitions a clock period on every input, and most of it is the clock
power of the 287 flip-flops, about 150 of which load only once a word. The
kit's clock-gating cells are excluded by the platform, so no clock gating
is used. The specification's power row covers the modulator alone, not this
filter.

The conversion runs pass each transistor bitstream through the RTL at
R = 64. The words equal the golden model's at every corner, and the last
valid word of each run reads as below (schematic, run CI-2a843a8).
The run holds two valid words, so each reading is one word of the
sinc3 filter at R = 64, not an average.

.. list-table::
   :header-rows: 1

   * - Input (FS)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - -0.5
     - -0.49851
     - -0.49871
     - -0.49854
     - -0.49811
   * - 0
     - +0.00014
     - -0.00018
     - +0.00003
     - 0.00000
   * - +0.5
     - +0.49845
     - +0.49876
     - +0.49854
     - +0.49832

9 Chopped first integrator
==========================

With CHOP high the chopper exchanges the legs of integrator 1's sinks and
of every source into Z1 on each falling CLK edge, so their mismatch and
flicker noise reach Y1 with alternating sign and move to fs/2, where the
sinc3 filter has a zero. The input, the DACs, the boosters, the cascodes
and the Y1 capacitors see the same circuit in both states. The design and
its budget are described in SEAM chopped first integrator, and every row of
the specification is met in the base mode (section 4).

The CHOP rows of CI run at tt and ss_hot, as listed below, from run
CI-b2a7611 (extracted core, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - Status
   * - CHOP offset, 3 sigma (% FS; 30 samples at tt, 8 at ss_hot)
     - within +-8
     - -1.005 / +1.032
     - -0.860 / +0.629
     - met
   * - CHOP offset against a tenth of the base mode's (% FS)
     - within +-0.204
     - -1.005 / +1.032
     -
     - missed (stretch)
   * - Offset left in place with the chopper parked, 3 sigma of 8 (% FS)
     - within +-0.16
     -
     - -0.104 / +0.067
     - met
   * - Tracking error at -0.5, 0, +0.5 FS in CHOP mode (% FS)
     - at most 2
     - 0.256
     - 0.342
     - met
   * - Model in CHOP mode against transistors (% FS)
     - at most 2
     - 0.171
     - 0.122
     - met
   * - DAC1 full scale, chopper running against straight (%)
     - within +-0.5
     - +1.335
     - +1.317
     - missed (stretch)

The offset left in CHOP mode is about half of the base mode's, against
the goal of a tenth, because the chopper switches leave a charge each chop
cycle that their mismatch sets (design note on the CHOP mode offset
residual, with its three attempts). The DAC1 full scale moves by 1.3%
when the chopper runs, against the goal of 0.5%, so a system calibration
must be taken in the mode that is used. The full sweep at every corner is
``make chop``, recorded in CHOP mode at every corner.

The offset drift from -40 C to 105 C at tt and 1.2 V, with the same 30
mismatch samples at each temperature, is listed below (schematic with the
extracted core, ``make drift`` and ``make drift-chop``).

.. list-table::
   :header-rows: 1

   * - Mode
     - Samples
     - Offset at 27 C, 3 sigma (% FS)
     - Drift, mean (ppm FS/C)
     - Drift, sigma (ppm FS/C)
     - Drift, 3 sigma (ppm FS/C)
   * - Base (``make drift``, commit 7b09c05)
     - 30
     - -2.01 / +1.91
     - -0.69
     - 6.74
     - -20.9 / +19.5
   * - CHOP (``make drift-chop``, commit 23d4f0e)
     - 28 of 30
     - -1.01 / +1.06
     - +0.31
     - 5.95
     - -17.5 / +18.2

The drift in CHOP mode is hardly smaller than in the base mode, against the
goal of a tenth, because it follows the charge that the chopper switches
leave. Two CHOP samples lost an operating point at one temperature and are
left out (Drift of offset_chop.offset_pct).

The reading noise at each output rate, from the model with the flicker
fits of each part and 1% width jitter through the golden sinc3 filter, is
listed below at tt (model, run h2-7b09c05 of Readings of the SEAM model).
The sigma is taken over 64 words at each of -0.5, 0 and +0.5 FS, and the
record is 64 words.

.. list-table::
   :header-rows: 1

   * - R
     - Output rate (kHz)
     - Record (bits)
     - Base sigma (ppm FS)
     - Base noise-free bits
     - CHOP sigma (ppm FS)
     - CHOP noise-free bits
   * - 64
     - 500
     - 4096
     - 155.1
     - 10.93
     - 143.6
     - 11.04
   * - 256
     - 125
     - 16384
     - 86.7
     - 11.77
     - 69.2
     - 12.10
   * - 1024
     - 31.25
     - 65536
     - 61.0
     - 12.28
     - 32.2
     - 13.20
   * - 4096
     - 7.81
     - 262144
     - 55.2
     - 12.42
     - 13.6
     - 14.44

In the base mode the flicker noise of integrator 1's sources sets the floor
below about 30 kHz of output rate, and in CHOP mode the floor keeps falling
with the ratio. Every step from 0 to +0.5 FS settles within three words.
The flicker fits of each part at every corner are printed by the model
bench, as listed below (run CI-b2a7611, schematic with the extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Chopped part, white level (pA/rtHz)
     - 3.66
     - 3.21
     - 3.77
     - 4.12
   * - Chopped part, flicker corner (Hz)
     - 6948
     - 7910
     - 6552
     - 6248
   * - Other sources, white level (pA/rtHz)
     - 0.63
     - 0.53
     - 0.74
     - 0.72
   * - Other sources, flicker corner (Hz)
     - 1435
     - 1217
     - 1687
     - 1791
   * - Chopped share of the in-band noise power (%)
     - 92.3
     - 92.9
     - 89.4
     - 93.1
   * - In-band input noise, integral of the spectrum (nA rms)
     - 2.04
     - 1.80
     - 2.13
     - 2.28
