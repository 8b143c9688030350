* loop_filter.sp    integrator capacitance, transconductance and input noise
* ----------------------------------------------------------------------------
* loop_filter.sp    integrator C, gm and input-referred noise current
* ----------------------------------------------------------------------------

* The noise of a clocked circuit is estimated here from .noise, with the
* clock parked and RST_N low, so the DACs enter only as the resistors that
* stand for their loading below.

.include ../circuits/seam.spice
.include supplies.spice

* KLU breaks .noise
.option sparse

* ----------------------------------------------------------------------------
* Clock parked low, reset asserted
* ----------------------------------------------------------------------------

vclk    clk0  0     0
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     0
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* differential AC current, 1 A a leg, and a DC current into X2 for the swing
iin     inn   inp   dc 0 ac 1
itest2  x2n   x2p   dc 0

* ----------------------------------------------------------------------------
* DAC loading in operation
* ----------------------------------------------------------------------------

* A running DAC empties its capacitor into X once a period, which loads X like
* 1/(f C). The thermal noise of that resistance, 4kT f C, is also the kT/C
* noise of the DAC's two switching events a period.
rdac1   inp   inn   {1/(32e6*393e-15)}
rdac2   x2p   x2n   {1/(32e6*157e-15)}

* ----------------------------------------------------------------------------
* Modulator, stages joined through ammeters
* ----------------------------------------------------------------------------

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout vbp vbp cmg1 cmg1 cmg2 cmg2
+       o1p o1n x2p x2n o2p o2n compp compn gp gp gn gn  seam_open
vo1p    o1p   x2p   0
vo1n    o1n   x2n   0
vo2p    o2p   compp 0
vo2n    o2n   compn 0
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

.control
let band = 250e3
let low = 1e3
let probe = 100e3

* ----------------------------------------------------------------------------
* Swing that each integrator holds
* ----------------------------------------------------------------------------

* DC sweeps well past the knee at which each Y node stops integrating. The
* swing held is Y where the slope has fallen to 5% of its peak, because past
* the knee Y still creeps up with the input. Integrator 2 is swept from its
* own input, which also takes out the output offset of integrator 1.
dc iin -2u 2u 5n
let y1 = (v(xdut.xint1.y1p) - v(xdut.xint1.y1n)) / 2
let slope1 = deriv(y1)
let knee1 = 0.05 * vecmax(slope1)
meas dc y1_high find y1 when slope1=$&knee1 fall=last
meas dc y1_low find y1 when slope1=$&knee1 rise=1
let y1_high_mv = y1_high * 1e3
let y1_low_mv = y1_low * 1e3
print y1_high_mv y1_low_mv
dc itest2 -40u 40u 0.1u
let y2 = (v(xdut.xint2.y2p) - v(xdut.xint2.y2n)) / 2
let slope2 = deriv(y2)
let knee2 = 0.05 * vecmax(slope2)
meas dc y2_high find y2 when slope2=$&knee2 fall=last
meas dc y2_low find y2 when slope2=$&knee2 rise=1
let y2_high_mv = y2_high * 1e3
let y2_low_mv = y2_low * 1e3
print y2_high_mv y2_low_mv

* ----------------------------------------------------------------------------
* Capacitance and transconductance at 100 kHz
* ----------------------------------------------------------------------------

* Both Y nodes are capacitive well above their poles (below 1 kHz), so the
* imaginary part of each node admittance is omega C.
ac lin 1 $&probe $&probe
let omega = 2 * pi * probe
let in1 = 1
let out1 = (i(vo1p) - i(vo1n)) / 2
let out2 = (i(vo2p) - i(vo2n)) / 2
let y1 = (v(xdut.xint1.y1p) - v(xdut.xint1.y1n)) / 2
let y2 = (v(xdut.xint2.y2p) - v(xdut.xint2.y2n)) / 2
let y1_pf = abs(imag(in1 / y1)) / omega * 1e12
let y2_pf = abs(imag(out1 / y2)) / omega * 1e12
let int1_gm_us = mag(out1 / y1) * 1e6
let int2_gm_us = mag(out2 / y2) * 1e6
let y1_phase_deg = abs(cph(y1)) * 180 / pi
let y2_phase_deg = abs(cph(y2 / out1)) * 180 / pi
print y1_pf y2_pf int1_gm_us int2_gm_us y1_phase_deg y2_phase_deg

* ----------------------------------------------------------------------------
* Input-referred noise current in the signal band
* ----------------------------------------------------------------------------

* Read at Y2, so that integrator 2 is referred through integrator 1's gain.
* The band starts at 1 kHz, below the lowest bin of a 2^14-bit record.
noise v(xdut.xint2.y2p, xdut.xint2.y2n) iin dec 20 $&low $&band 1
* The band totals, input-referred and output, one line a noise source, are
* in the plot made last. The rppd instances are the OSDI devices named nr1,
* and their share is summed from this list.
echo noise_plot $curplottitle $curplot
let inband_noise_na = inoise_total * 1e9
print inband_noise_na
print all
.endc
.end
