* pulse_width.sp    DAC charge change when the FB pulse is 1% longer
* ----------------------------------------------------------------------------
* pulse_width.sp    DAC charge sensitivity to pulse width
* ----------------------------------------------------------------------------

.include dac_fixture.spice

.control
* nominal run: straight pulse of period 5, its width and both DAC charges
tran 0.2n 190n
let id1 = (i(vx1p) - i(vx1n)) / 2
let id2 = (i(vx2p) - i(vx2n)) / 2
meas tran tau trig v(fb1s) val=0.6 rise=2 targ v(fb1s) val=0.6 fall=2
meas tran b1 avg id1 from=161n to=170n
meas tran b2 avg id2 from=161n to=170n
let i1 = id1 - b1
let i2 = id2 - b2
meas tran q1 integ i1 from=171n to=188n
meas tran q2 integ i2 from=171n to=188n
let tau_ns = tau * 1e9
print tau_ns

* every low phase 1% of tau longer, so period 5 moves by five extra lengths
let extra = tau / 100
let window1 = 161n + 5 * extra
let window2 = 170n + 5 * extra
let window3 = 171n + 5 * extra
let window4 = 188n + 6 * extra
set from_base = "$&window1"
set to_base = "$&window2"
set from_pulse = "$&window3"
set to_pulse = "$&window4"
alterparam low_extra = $&extra
reset
tran 0.2n 195n
let jd1 = (i(vx1p) - i(vx1n)) / 2
let jd2 = (i(vx2p) - i(vx2n)) / 2
meas tran c1 avg jd1 from=$from_base to=$to_base
meas tran c2 avg jd2 from=$from_base to=$to_base
let j1 = jd1 - c1
let j2 = jd2 - c2
meas tran r1 integ j1 from=$from_pulse to=$to_pulse
meas tran r2 integ j2 from=$from_pulse to=$to_pulse

let dac1_change_pct = (r1 - tran1.q1) / tran1.q1 * 100
let dac2_change_pct = (r2 - tran1.q2) / tran1.q2 * 100
print dac1_change_pct dac2_change_pct
.endc
.end
