* dac1.sp    DAC1 charge of both signs and the rppd share of its loop
* ----------------------------------------------------------------------------
* dac1.sp    DAC1 charge mismatch and loop resistance share
* ----------------------------------------------------------------------------

.include dac_fixture.spice

.control
tran 0.2n 205n

* period 4 is crossed, period 5 straight. X still recovers from the last
* pulse during precharge, so the sink baseline under each pulse is the mean
* of the precharge windows before and after it.
let id = (i(vx1p) - i(vx1n)) / 2
meas tran base4 avg id from=130n to=139n
meas tran base5 avg id from=161n to=170n
meas tran base6 avg id from=192n to=201n
let id4 = id - (base4 + base5) / 2
let id5 = id - (base5 + base6) / 2
meas tran q4 integ id4 from=140n to=157n
meas tran q5 integ id5 from=171n to=188n

let dac1_charge_fc = (q5 - q4) / 2 * 1e15
let mismatch_pct = (q5 + q4) / ((q5 - q4) / 2) * 100
let full_scale_ua = (q5 - q4) / 2 / 31.25e-9 * 1e6
print dac1_charge_fc mismatch_pct full_scale_ua

* rppd share of the loop voltage at the peak of the straight pulse
let vrppd = v(xcore.t1) - v(xcore.tr1) + v(xcore.br1) - v(xcore.b1)
let vloop = v(xcore.t1) - v(xcore.b1)
let share = vrppd / vloop * 100
meas tran peak5 max id5 from=171n to=188n
meas tran tpeak when id5=peak5*0.999 rise=1 from=171n to=188n
meas tran rppd_share_pct find share at=$&tpeak
.endc
.end
