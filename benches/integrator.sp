* integrator.sp    DC current gain of both integrators, loops closed, DACs parked
* ----------------------------------------------------------------------------
* integrator.sp    integrator DC gain and node resistance
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice

* ----------------------------------------------------------------------------
* Clock parked low, reset asserted
* ----------------------------------------------------------------------------

.include supplies.spice

vclk    clk0  0     0
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     0
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* differential AC current, 1 A a leg
iin     inn   inp   dc 0 ac 1

* ----------------------------------------------------------------------------
* DAC loading in operation
* ----------------------------------------------------------------------------

* A running DAC empties its capacitor into X once a period, which loads X like
* 1/(f C): 80 k for DAC1 and 200 k for DAC2 across the legs at typical C.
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

.control
ac dec 10 1 1e6

* differential currents a leg, input is 1 A a leg
let in1 = 1
let out1 = (i(vo1p) - i(vo1n)) / 2
let out2 = (i(vo2p) - i(vo2n)) / 2
let int1_db = db(out1 / in1)
let int2_db = db(out2 / out1)
let y1_mohm = mag(v(xdut.xint1.y1p) - v(xdut.xint1.y1n)) / 2 / 1e6
let y2_mohm = mag(v(xdut.xint2.y2p) - v(xdut.xint2.y2n)) / 2 / mag(out1) / 1e6

meas ac int1_gain_db find int1_db at=10
meas ac int2_gain_db find int2_db at=10
meas ac y1_node_mohm find y1_mohm at=10
meas ac y2_node_mohm find y2_mohm at=10
.endc
.end
