* dac2.sp    DAC2 charge of each sign after each previous sign
* ----------------------------------------------------------------------------
* dac2.sp    DAC2 charge after each previous decision
* ----------------------------------------------------------------------------

.include dac_fixture.spice

* With the decisions forced, integrator 2 has no loop either, so a few
* hundred nA of integrator 1 output offset would rail Y2 and let X2 move.
.param trim2 = 0
itrim2  x2n   x2p   dc {trim2}

.control
let period = 31.25e-9
let first = 6
let count = 8
save i(vx2p) i(vx2n) i(vx1p) i(vx1n) v(x2p) v(x2n) v(fb2s) v(fb2c)
+    v(xint1.y1p) v(xint1.y1n) v(xint2.y2p) v(xint2.y2n)

* ----------------------------------------------------------------------------
* Input trims
* ----------------------------------------------------------------------------

* Y1 first, as in dac1, then Y2 with the Y1 trim in place. Both run with
* RST_N low, so the DACs are parked.
dc iin -3u 3u 25n
let y1 = v(xint1.y1p) - v(xint1.y1n)
meas dc coarse when y1=0
let low = coarse - 50n
let high = coarse + 50n
dc iin $&low $&high 1n
let y1 = v(xint1.y1p) - v(xint1.y1n)
meas dc centred when y1=0
let rounded = floor(centred / 1e-10 + 0.5) * 1e-10
let trim_na = rounded * 1e9
print trim_na
alterparam trim = $&rounded
reset

dc itrim2 -3u 3u 25n
let y2 = v(xint2.y2p) - v(xint2.y2n)
meas dc coarse2 when y2=0
let low = coarse2 - 50n
let high = coarse2 + 50n
dc itrim2 $&low $&high 1n
let y2 = v(xint2.y2p) - v(xint2.y2n)
meas dc centred2 when y2=0
let rounded2 = floor(centred2 / 1e-10 + 0.5) * 1e-10
let trim2_na = rounded2 * 1e9
print trim2_na
alterparam trim2 = $&rounded2
reset

* ----------------------------------------------------------------------------
* Running DACs
* ----------------------------------------------------------------------------

* Same windows as dac1: one CLK falling edge to the next, periods 6 to 13.
tran 0.2n 460n
set active_plot = $curplot
let id = (i(vx2p) - i(vx2n)) / 2
let id1 = (i(vx1p) - i(vx1n)) / 2
let active = vector(count)
let active1 = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran window integ id from=$&start to=$&stop
  meas tran window1 integ id1 from=$&start to=$&stop
  let active[k] = window
  let active1[k] = window1
  let k = k + 1
end
let y2 = (v(xint2.y2p) - v(xint2.y2n)) / 2
let measured_start = (first + 0.5) * period
let measured_stop = (first + count + 0.5) * period
meas tran y2_low min y2 from=$&measured_start to=$&measured_stop
meas tran y2_high max y2 from=$&measured_start to=$&measured_stop

* ----------------------------------------------------------------------------
* Parked DACs, same sample
* ----------------------------------------------------------------------------

alterparam parked = 1
reset
tran 0.2n 460n
let jd = (i(vx2p) - i(vx2n)) / 2
let jd1 = (i(vx1p) - i(vx1n)) / 2
let rest = vector(count)
let rest1 = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran parked_window integ jd from=$&start to=$&stop
  meas tran parked_window1 integ jd1 from=$&start to=$&stop
  let rest[k] = parked_window
  let rest1[k] = parked_window1
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Charges and figures
* ----------------------------------------------------------------------------

* periods 6 to 9 carry + after +, - after +, - after -, + after -
let charge = ({$active_plot}.active - rest) * 1e15
let dac2_plus_after_plus_fc = (charge[0] + charge[4]) / 2
let dac2_minus_after_plus_fc = (charge[1] + charge[5]) / 2
let dac2_minus_after_minus_fc = (charge[2] + charge[6]) / 2
let dac2_plus_after_minus_fc = (charge[3] + charge[7]) / 2
print dac2_plus_after_plus_fc dac2_plus_after_minus_fc
print dac2_minus_after_plus_fc dac2_minus_after_minus_fc

let plus = (dac2_plus_after_plus_fc + dac2_plus_after_minus_fc) / 2
let minus = (dac2_minus_after_plus_fc + dac2_minus_after_minus_fc) / 2
let dac2_charge_fc = (plus - minus) / 2
let y2_low_mv = {$active_plot}.y2_low * 1e3
let y2_high_mv = {$active_plot}.y2_high * 1e3
print dac2_charge_fc y2_low_mv y2_high_mv

* DAC1 fires in the same periods, so its charge here gives the loop
* coefficient of DAC2 without a second run.
let charge1 = ({$active_plot}.active1 - rest1) * 1e15
let signed1 = vector(count)
let signed1[0] = charge1[0]
let signed1[1] = -charge1[1]
let signed1[2] = -charge1[2]
let signed1[3] = charge1[3]
let signed1[4] = charge1[4]
let signed1[5] = -charge1[5]
let signed1[6] = -charge1[6]
let signed1[7] = charge1[7]
let dac1_same_run_fc = mean(signed1)
let dac2_ratio = dac2_charge_fc / dac1_same_run_fc
print dac1_same_run_fc dac2_ratio
.endc
.end
