* pulse_width.sp    DAC charge change when the FB pulse is 1% longer
* ----------------------------------------------------------------------------
* pulse_width.sp    DAC charge sensitivity to pulse width
* ----------------------------------------------------------------------------

.include dac_fixture.spice

.control
let period = 31.25e-9
let first = 6
let count = 8
save i(vx1p) i(vx1n) i(vx2p) i(vx2n) v(vdd) v(fb1s)

* ----------------------------------------------------------------------------
* Parked DACs
* ----------------------------------------------------------------------------

alterparam parked = 1
reset
tran 0.2n 460n
let jd1 = (i(vx1p) - i(vx1n)) / 2
let jd2 = (i(vx2p) - i(vx2n)) / 2
let start = (first + 0.5) * period
let stop = (first + count + 0.5) * period
meas tran rest1 avg jd1 from=$&start to=$&stop
meas tran rest2 avg jd2 from=$&start to=$&stop
set rest1 = "$&rest1"
set rest2 = "$&rest2"

* ----------------------------------------------------------------------------
* Nominal width
* ----------------------------------------------------------------------------

* Periods 6 to 13, each from one CLK falling edge to the next, as in dac1.
* The parked current is taken off over the same length of time.
alterparam parked = 0
reset
tran 0.2n 460n
let id1 = (i(vx1p) - i(vx1n)) / 2
let id2 = (i(vx2p) - i(vx2n)) / 2
let half = v(vdd)[0] / 2
let from_pulse = (first + 0.5) * period
meas tran tau trig v(fb1s) val=$&half rise=1 td=$&from_pulse targ v(fb1s) val=$&half fall=1 td=$&from_pulse
let charge1 = vector(count)
let charge2 = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran window1 integ id1 from=$&start to=$&stop
  meas tran window2 integ id2 from=$&start to=$&stop
  let charge1[k] = window1 - $rest1 * period
  let charge2[k] = window2 - $rest2 * period
  let k = k + 1
end
let dac1_charge_fc = mean(abs(charge1)) * 1e15
let dac2_charge_fc = mean(abs(charge2)) * 1e15
let tau_ns = tau * 1e9
print tau_ns dac1_charge_fc dac2_charge_fc
set tau = "$&tau"
set nominal1 = "$&dac1_charge_fc"
set nominal2 = "$&dac2_charge_fc"

* ----------------------------------------------------------------------------
* Width 1% of tau longer
* ----------------------------------------------------------------------------

* Every low phase grows by the extra length, so period n starts n extra
* lengths later.
let extra = $tau / 100
let stop_time = 460e-9 + (first + count + 1) * extra
alterparam low_extra = $&extra
reset
tran 0.2n $&stop_time
let extra = $tau / 100
let longer = period + extra
let id1 = (i(vx1p) - i(vx1n)) / 2
let id2 = (i(vx2p) - i(vx2n)) / 2
let half = v(vdd)[0] / 2
let from_pulse = first * longer + period / 2
meas tran tau_long trig v(fb1s) val=$&half rise=1 td=$&from_pulse targ v(fb1s) val=$&half fall=1 td=$&from_pulse
let charge1 = vector(count)
let charge2 = vector(count)
let k = 0
while k < count
  let start = (first + k) * longer + period / 2
  let stop = start + longer
  meas tran long1 integ id1 from=$&start to=$&stop
  meas tran long2 integ id2 from=$&start to=$&stop
  let charge1[k] = long1 - $rest1 * longer
  let charge2[k] = long2 - $rest2 * longer
  let k = k + 1
end

* both figures per 1% of width, from the width change measured at FB1S
let width_change_pct = (tau_long / $tau - 1) * 100
* The rows bound the size of the change. Where the tail has died out it is
* a few thousandths of a percent either way, so the sign is printed apart.
let dac1_signed_pct = (mean(abs(charge1)) * 1e15 / $nominal1 - 1) * 100 / width_change_pct
let dac2_signed_pct = (mean(abs(charge2)) * 1e15 / $nominal2 - 1) * 100 / width_change_pct
let dac1_change_pct = abs(dac1_signed_pct)
let dac2_change_pct = abs(dac2_signed_pct)
print width_change_pct dac1_signed_pct dac2_signed_pct dac1_change_pct dac2_change_pct
.endc
.end
