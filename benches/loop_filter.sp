* loop_filter.sp    integrator capacitance, transconductance and swing
* ----------------------------------------------------------------------------
* loop_filter.sp    integrator C and gm, swing held
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice
.include loop_fixture.spice

.control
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
.endc
.end
