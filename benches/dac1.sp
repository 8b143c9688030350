* dac1.sp    DAC1 charge of both signs and the rppd share of its loop
* ----------------------------------------------------------------------------
* dac1.sp    DAC1 charge mismatch and loop resistance share
* ----------------------------------------------------------------------------

.include dac_fixture.spice

.control
* The conversion testbench sets this to 1 for the full scale at DC below.
let dc_full_scale = 0
let period = 31.25e-9
let first = 6
let count = 8
save i(vx1p) i(vx1n) v(c1p) v(c1n) v(vdd) v(fb1s) v(fb1c)
+    v(xcore.t1) v(xcore.tr1) v(xcore.br1) v(xcore.b1) v(xint1.y1p) v(xint1.y1n)

* ----------------------------------------------------------------------------
* Input trim
* ----------------------------------------------------------------------------

* With the offset of a mismatch sample left in, the forced decisions would
* let Y1 rest hundreds of mV off centre, where X1 is no longer held. The DC
* sweep runs with RST_N low, so the DACs are parked.
dc iin -3u 3u 25n
let y1 = v(xint1.y1p) - v(xint1.y1n)
meas dc coarse when y1=0
let low = coarse - 50n
let high = coarse + 50n
dc iin $&low $&high 1n
let y1 = v(xint1.y1p) - v(xint1.y1n)
meas dc centred when y1=0

* The trim is rounded to 0.1 nA, a small fraction of any sample's offset,
* because the operating point at ss_cold failed at one unrounded value.
let rounded = floor(centred / 1e-10 + 0.5) * 1e-10
let trim_na = rounded * 1e9
print trim_na
alterparam trim = $&rounded
reset

* ----------------------------------------------------------------------------
* Running DACs
* ----------------------------------------------------------------------------

* Pulses start in period 2, and the integrator 1 CMFB settles within four
* periods. Periods 6 to 13 hold each (sign, previous sign) pair twice. Each
* window runs from one CLK falling edge to the next, so it holds one pulse
* and the recovery of X that follows it.
tran 0.2n 460n
set active_plot = $curplot
let id = (i(vx1p) - i(vx1n)) / 2
let active = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran window integ id from=$&start to=$&stop
  let active[k] = window
  let k = k + 1
end

* rppd share of the loop voltage, early, mid and late in the first pulse of
* each sign, timed from the switch gate crossing VDD/2
let half = v(vdd)[0] / 2
let vrppd = v(xcore.t1) - v(xcore.tr1) + v(xcore.br1) - v(xcore.b1)
let vloop = v(xcore.t1) - v(xcore.b1)
let share = vrppd / vloop * 100
let from_plus = (first + 0.5) * period
let from_minus = (first + 1.5) * period
meas tran on_plus when v(fb1s)=$&half rise=1 from=$&from_plus
meas tran on_minus when v(fb1c)=$&half rise=1 from=$&from_minus
let rc = period / 10
let at_plus = on_plus + 0.2 * rc
let at_minus = on_minus + 0.2 * rc
meas tran share_early_plus find share at=$&at_plus
meas tran share_early_minus find share at=$&at_minus
let at_plus = on_plus + 0.5 * rc
let at_minus = on_minus + 0.5 * rc
meas tran share_mid_plus find share at=$&at_plus
meas tran share_mid_minus find share at=$&at_minus
let at_plus = on_plus + 1.5 * rc
let at_minus = on_minus + 1.5 * rc
meas tran share_late_plus find share at=$&at_plus
meas tran share_late_minus find share at=$&at_minus

* ----------------------------------------------------------------------------
* Parked DACs, same sample
* ----------------------------------------------------------------------------

alterparam parked = 1
reset
tran 0.2n 460n
let jd = (i(vx1p) - i(vx1n)) / 2
let rest = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran parked_window integ jd from=$&start to=$&stop
  let rest[k] = parked_window
  let k = k + 1
end
let measured_start = (first + 0.5) * period
let measured_stop = (first + count + 0.5) * period
let x1_difference = v(c1p) - v(c1n)
meas tran x1_offset avg x1_difference from=$&measured_start to=$&measured_stop
set parked_plot = $curplot

* ----------------------------------------------------------------------------
* Full scale at DC
* ----------------------------------------------------------------------------

* The charge of a pulse depends on the decisions before it, because X1 is
* still recovering, so the alternating pattern above does not give the
* charge a period that the loop sees at DC. Runs at a ones density of 3/4
* and 1/4 do, from their difference, with the input trimmed by half a full
* scale so that Y1 stays centred.
if dc_full_scale > 0
  let alternating = ({$active_plot}.active - rest) * 1e15
  let magnitude = alternating[0] + alternating[3] + alternating[4] + alternating[7]
  let magnitude = magnitude - alternating[1] - alternating[2] - alternating[5] - alternating[6]
  let half_scale = magnitude / 8 * 1e-15 / period / 2
  set half_value = "$&half_scale"
  alterparam parked = 0
  alterparam ones = 3
  alterparam step = $half_value
  reset
  tran 0.2n 460n
  set heavy_plot = $curplot
  let id = (i(vx1p) - i(vx1n)) / 2
  let heavy = vector(count)
  let k = 0
  while k < count
    let start = (first + k + 0.5) * period
    let stop = start + period
    meas tran window integ id from=$&start to=$&stop
    let heavy[k] = window
    let k = k + 1
  end
  let y1_heavy = v(xint1.y1p) - v(xint1.y1n)
  let measured_start = (first + 0.5) * period
  let measured_stop = (first + count + 0.5) * period
  meas tran y1_heavy_start find y1_heavy at=$&measured_start
  meas tran y1_heavy_stop find y1_heavy at=$&measured_stop

  alterparam ones = 1
  let light_step = -$half_value
  alterparam step = $&light_step
  reset
  tran 0.2n 460n
  let id = (i(vx1p) - i(vx1n)) / 2
  let light = vector(count)
  let k = 0
  while k < count
    let start = (first + k + 0.5) * period
    let stop = start + period
    meas tran window integ id from=$&start to=$&stop
    let light[k] = window
    let k = k + 1
  end
  let y1_light = v(xint1.y1p) - v(xint1.y1n)
  let measured_start = (first + 0.5) * period
  let measured_stop = (first + count + 0.5) * period
  meas tran y1_light_start find y1_light at=$&measured_start
  meas tran y1_light_stop find y1_light at=$&measured_stop
end

* ----------------------------------------------------------------------------
* Charges and figures
* ----------------------------------------------------------------------------

* periods 6 to 9 carry + after +, - after +, - after -, + after -
let charge = ({$active_plot}.active - {$parked_plot}.rest) * 1e15
let charge_plus_after_plus_fc = (charge[0] + charge[4]) / 2
let charge_minus_after_plus_fc = (charge[1] + charge[5]) / 2
let charge_minus_after_minus_fc = (charge[2] + charge[6]) / 2
let charge_plus_after_minus_fc = (charge[3] + charge[7]) / 2
print charge_plus_after_plus_fc charge_plus_after_minus_fc
print charge_minus_after_plus_fc charge_minus_after_minus_fc

let plus = (charge_plus_after_plus_fc + charge_plus_after_minus_fc) / 2
let minus = (charge_minus_after_plus_fc + charge_minus_after_minus_fc) / 2
let dac1_charge_fc = (plus - minus) / 2
let same = (charge_plus_after_plus_fc - charge_minus_after_minus_fc) / 2
let other = (charge_plus_after_minus_fc - charge_minus_after_plus_fc) / 2
let mismatch_pct = (plus + minus) / dac1_charge_fc * 100
let intersymbol_pct = (same - other) / dac1_charge_fc * 100
let full_scale_ua = dac1_charge_fc * 1e-15 / period * 1e6
let x1_offset_mv = {$parked_plot}.x1_offset * 1e3
print dac1_charge_fc full_scale_ua mismatch_pct intersymbol_pct x1_offset_mv
if dc_full_scale > 0
  let heavy_mean = mean({$heavy_plot}.heavy - {$parked_plot}.rest)
  let light_mean = mean(light - {$parked_plot}.rest)
  let dc_full_scale_ua = abs(heavy_mean - light_mean) / period * 1e6
  let y1_drift_mv = max(abs({$heavy_plot}.y1_heavy_stop - {$heavy_plot}.y1_heavy_start), abs(y1_light_stop - y1_light_start)) * 1e3
  print dc_full_scale_ua y1_drift_mv
end

let rppd_share_early_pct = min({$active_plot}.share_early_plus, {$active_plot}.share_early_minus)
let rppd_share_mid_pct = min({$active_plot}.share_mid_plus, {$active_plot}.share_mid_minus)
let rppd_share_late_pct = min({$active_plot}.share_late_plus, {$active_plot}.share_late_minus)
let rppd_share_pct = min(rppd_share_early_pct, min(rppd_share_mid_pct, rppd_share_late_pct))
print rppd_share_early_pct rppd_share_mid_pct rppd_share_late_pct rppd_share_pct
.endc
.end
