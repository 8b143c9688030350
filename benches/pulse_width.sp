* pulse_width.sp    DAC charge change when the FB pulse is 1% longer
* ----------------------------------------------------------------------------
* pulse_width.sp    DAC charge sensitivity to pulse width
* ----------------------------------------------------------------------------

.include dac_fixture.spice

.control
let id1 = (i(vx1p) - i(vx1n)) / 2

* nominal run: straight pulse of period 5, its width and both DAC charges
tran 0.2n 190n
let id1 = (i(vx1p) - i(vx1n)) / 2
let id2 = (i(vx2p) - i(vx2n)) / 2
meas tran tau trig v(fb1s) val=0.6 rise=3 targ v(fb1s) val=0.6 fall=3
meas tran b1 avg id1 from=161n to=170n
meas tran b2 avg id2 from=161n to=170n
let i1 = id1 - b1
let i2 = id2 - b2
meas tran q1 integ i1 from=171n to=188n
meas tran q2 integ i2 from=171n to=188n
let tau_ns = tau * 1e9
print tau_ns

* every low phase 1% of tau longer, so period 5 moves by 5 extra lengths
let extra = tau / 100
alterparam low_extra = $&extra
reset
tran 0.2n 195n
let shift = 5 * extra
let from_base = 161n + shift
let to_base = 170n + shift
let from_pulse = 171n + shift
let to_pulse = 188n + shift + extra
let jd1 = (i(vx1p) - i(vx1n)) / 2
let jd2 = (i(vx2p) - i(vx2n)) / 2
meas tran c1 avg jd1 from=$&from_base to=$&to_base
meas tran c2 avg jd2 from=$&from_base to=$&to_base
let j1 = jd1 - c1
let j2 = jd2 - c2
meas tran r1 integ j1 from=$&from_pulse to=$&to_pulse
meas tran r2 integ j2 from=$&from_pulse to=$&to_pulse

let dac1_change_pct = (r1 - q1) / q1 * 100
let dac2_change_pct = (r2 - q2) / q2 * 100
print dac1_change_pct dac2_change_pct
.endc
.end
