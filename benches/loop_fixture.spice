* loop_fixture.spice
* ----------------------------------------------------------------------------
* loop_fixture.spice    loop filter with the clock parked, ammeters at joins
* ----------------------------------------------------------------------------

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

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop vbp vbp cmg1 cmg1 cmg2 cmg2
+       o1p o1n x2p x2n o2p o2n compp compn gp gp gn gn  seam_open
vo1p    o1p   x2p   0
vo1n    o1n   x2n   0
vo2p    o2p   compp 0
vo2n    o2n   compn 0
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1
