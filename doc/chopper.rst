.. ---------------------------------------------------------------------------
.. chopper.rst    chopped first integrator, design and budget
.. ---------------------------------------------------------------------------

===============================
SEAM chopped first integrator
===============================

1 Design
========

The chopper (circuits/chopper.spice) exchanges the legs of the devices that
set integrator 1's offset and most of its flicker noise: the two X1 sinks of
the core and every source into Z1, that is the core's two loads and the two
CMFB sources, which join the loads on L1P and L1N. Each sink drain (D1P,
D1N) reaches X1P or X1N through an NMOS pair, and each load node (L1P, L1N)
reaches Z1P or Z1N through a PMOS pair. The input pins, the DAC outputs, the
boosters, the input cascodes and the Y1 capacitors see the same circuit in
both states, so integrator 1 still integrates DC. The boosters stay out of
the chopper, because their gates hold several pF across X1.

The phase logic derives the chop phase from CLK. A flop clocked by an
inverter of CLK toggles on every CLK falling edge, half a period after the
last DAC pulse, where X1P - X1N has settled to 1.7 mV rms against 7.5 mV at
the rising edge (input 1 of the tt conversion in run CI-9439a82, extracted
core). Each gate pair has its own NOR2 and NAND2 gated by CHOP and a driver,
and both pairs switch together, 0.17 ns or more before DAC1's feedback phase
turns on (phase_timing, schematic).

The chopper is controlled by the port CHOP, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - CHOP
     - Behaviour
   * - 0
     - The phase flop is cleared and both pairs are held straight through
       their gates. This is the base mode, and every row of the
       specification holds in it.
   * - 1
     - The pairs swap legs on every CLK falling edge, so each chopped
       device's mismatch and flicker noise reach Y1 with alternating sign
       and move to fs/2, where the sinc3 filter has a zero. RST_N leaves the
       chopper running, and the decimator restarts its VALID on any change
       of CHOP.

CHOP is static. With CHOP high from power-up the chip starts in either
phase, and in RTL simulation the phase stays unknown until CHOP has been
low once.

2 Budget
========

The switches sit in series with the source drains, out of the DAC's path,
and cost the sources headroom. The table below gives the hand estimates
at ss_hot (1.08 V, 105 C) with 120 uA through each switch.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Pair
     - Size
     - R_on
     - Drop
     - Node that flips
   * - Sinks, NMOS
     - 48 um / 0.13 um
     - about 30 ohm
     - 3.6 mV
     - D1, about 0.3 pF (sink drain and two switch drains)
   * - Loads, PMOS
     - 128 um / 0.13 um
     - about 35 ohm
     - 4.2 mV
     - L1, about 0.6 pF (load and CMFB drains, two switch drains)

Each toggle moves a drain node from one leg to the other, which takes 2 C
dV from the difference of the two legs. At the falling edge X1P - X1N
holds 1.7 mV rms of the last pulse, so the sink side takes about 1 fC, 0.3%
of a DAC1 charge, with the sign of the last decision, which acts as a
change of DAC1's charge. Z1P - Z1N is about 0.2 mV and does not follow the
decisions. The DAC charges for the model are therefore measured with the
chopper running, and the conversion_chop command prints the DC full scale
with the chopper running against the same run's straight full scale.

3 Testbenches
=============

The offset in CHOP mode comes from benches/offset_chop.sp, not from the .dc
sweep, which sees one parked state. RST_N low parks the DACs while CLK runs
the chopper. The base offset is found first with CHOP low, and the input is
set to its null so that Y1 starts centred. A 100 kHz small-signal run gives
the Y1 slope per unit input current. The transient then runs seven periods
with CHOP high and a truncation tolerance of 1 (against 7 by default), and
the Y1 drift over the last four, two whole chop cycles read at CLK falling
edges, gives the input that would null it. DAC1's asymmetry leaves an
offset of -C dV_x / T in CHOP mode, because the boosters that set X1P - X1N
are not chopped, and it is added as the base bench adds it.

benches/offset_parked.sp measures the chopper parked. CLK falls once, so
the chopper toggles once and stays crossed, and the Y1 drift over three
periods gives the crossed state's offset. Half the sum of the straight and
crossed offsets is the offset of the devices that the chopper leaves in
place, and half the difference the offset it moves. A DC run with the flop
steered by .nodeset was tried first, but at some samples the flop settled
straight. In the first runs a few samples also lost the transient's
operating point when it was found again after the circuit was reparsed at
the input trim. The trim is now altered rather than reparsed, CHOP rises
only once the transient has started, and CLK starts high. In ``make chop``
one sample of 120 (ss_cold, sample 10) still lost the first operating
point of its DC sweep, and the record lists it.

Both benches were checked on scratch copies at nominal tt, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Known imbalance
     - Base offset (% FS)
     - Left in place (% FS)
     - CHOP offset (% FS)
   * - 100 nA out of X1P, unchopped
     - -0.496
     - -0.496
     - -0.496
   * - 100 nA out of the sink drain D1P
     - -0.496
     - 0.000
     - -0.007
   * - 100 nA into the load node L1P
     - +0.495
     - 0.000
     - +0.012

4 Results
=========

The CHOP rows run at tt and ss_hot in CI and at every corner in ``make
chop``, whose record is doc/chop.md. The offset that the chopper leaves is
larger than the goal of a tenth of the base mode's, because of the
switches' charge (design note on the CHOP mode offset residual).
