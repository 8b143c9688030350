* core_pulse_width.sp    DAC1 charge change per 1% width, core alone
* ----------------------------------------------------------------------------
* core_pulse_width.sp    DAC1 width sensitivity of seam_core alone
* ----------------------------------------------------------------------------

.param period    = 31.25n
.param low_extra = 0
.param parked    = 0
.param width     = {vdd > 1.26 ? 15.27n : vdd > 1.14 ? 15.12n : 14.8n}
.param gap       = 0.5n
.param fb_start  = 16.5n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* Timing of the phase gates: FB from 16.5 ns into the period, 15.12 ns wide
* at tt, 14.8 ns at both slow corners and 15.27 ns at ff_hot, and 0.5 ns
* between FB and PRE. FB1S runs in even periods and FB1C in odd ones. The
* low phase grows by low_extra, and parked set to 1 holds precharge on and
* both switches off.
vpre0   pre0  0     pulse(0 {vdd*(1-parked)} {fb_start-gap} 100p 100p {width+low_extra+2*gap-100p} {period+low_extra})
xpre    pre   pre0  vdd 0 sg13g2_inv_2
vpreb0  preb0 0     pulse({vdd} {vdd*parked} {fb_start-gap} 100p 100p {width+low_extra+2*gap-100p} {period+low_extra})
xpreb   preb  preb0 vdd 0 sg13g2_inv_4
vfbs0   fbs0  0     pulse({vdd} {vdd*parked} {fb_start} 100p 100p {width+low_extra-100p} {2*(period+low_extra)})
xfb1s   fb1s  fbs0  vdd 0 sg13g2_inv_4
vfbc0   fbc0  0     pulse({vdd} {vdd*parked} {fb_start+period+low_extra} 100p 100p {width+low_extra-100p} {2*(period+low_extra)})
xfb1c   fb1c  fbc0  vdd 0 sg13g2_inv_4
xfb2s   fb2s  vdd   vdd 0 sg13g2_inv_4
xfb2c   fb2c  vdd   vdd 0 sg13g2_inv_4

* ----------------------------------------------------------------------------
* Integrator 1 input
* ----------------------------------------------------------------------------

* X1 rest level, sink current and input impedance a leg of integrator 1 at
* each corner, from an .op and a differential .ac run of the modulator with
* the DACs parked and the 12.2 pF X1 capacitor in place. Above 300 kHz the
* impedance is cin in parallel with rin in series with rhf || lhf, within
* 28% from 300 kHz to 300 MHz, which holds the plateau of the regulated
* cascode, its peak near 10 MHz as the booster runs out of gain, and the X
* capacitance above. The source sits above the rest level by the sink
* current times rin.
*
*   corner    X1 rest  sink    rin    rhf    lhf       cin
*   tt        0.347 V  121 uA  117    237    5.92 uH   30.9 pF
*   ss_cold   0.356 V  110 uA   89    216    5.13 uH   33.3 pF
*   ss_hot    0.345 V  109 uA  179    277    10.5 uH   33.2 pF
*   ff_hot    0.341 V  134 uA  151    263    6.65 uH   28.9 pF
*
* The supply tells the corners apart, except the two slow ones, so at 1.08 V
* each element runs linearly in temperature (tc1) through its ss_cold and
* ss_hot values. An element with a temperature in its value expression
* becomes a behavioural source in ngspice, which failed on the extracted
* core.
.param rin_tt = 117    rin_ss_cold = 89     rin_ss_hot = 179    rin_ff = 151
.param rhf_tt = 237    rhf_ss_cold = 216    rhf_ss_hot = 277    rhf_ff = 263
.param lhf_tt = 5.92u  lhf_ss_cold = 5.13u  lhf_ss_hot = 10.5u  lhf_ff = 6.65u
.param cin_tt = 30.9p  cin_ss_cold = 33.3p  cin_ss_hot = 33.2p  cin_ff = 28.9p
.param hold   = {vdd > 1.26 ? 0.341 + 134u * rin_ff : vdd > 1.14 ? 0.347 + 121u * rin_tt : 0.365}

.param rin    = {vdd > 1.26 ? rin_ff : vdd > 1.14 ? rin_tt : rin_ss_cold + (rin_ss_hot - rin_ss_cold) * 67 / 145}
.param rhf    = {vdd > 1.26 ? rhf_ff : vdd > 1.14 ? rhf_tt : rhf_ss_cold + (rhf_ss_hot - rhf_ss_cold) * 67 / 145}
.param lhf    = {vdd > 1.26 ? lhf_ff : vdd > 1.14 ? lhf_tt : lhf_ss_cold + (lhf_ss_hot - lhf_ss_cold) * 67 / 145}
.param cin    = {vdd > 1.26 ? cin_ff : vdd > 1.14 ? cin_tt : cin_ss_cold + (cin_ss_hot - cin_ss_cold) * 67 / 145}
.param rin_tc = {vdd < 1.14 ? (rin_ss_hot - rin_ss_cold) / 145 / rin : 0}
.param rhf_tc = {vdd < 1.14 ? (rhf_ss_hot - rhf_ss_cold) / 145 / rhf : 0}
.param lhf_tc = {vdd < 1.14 ? (lhf_ss_hot - lhf_ss_cold) / 145 / lhf : 0}
.param cin_tc = {vdd < 1.14 ? (cin_ss_hot - cin_ss_cold) / 145 / cin : 0}

vx1p    x1p   h1p   0
vx1n    x1n   h1n   0
cinp    h1p   s1p   {cin}  tc1={cin_tc}
cinn    h1n   s1n   {cin}  tc1={cin_tc}
rinp    h1p   k1p   {rin}  tc1={rin_tc}
rinn    h1n   k1n   {rin}  tc1={rin_tc}
rhfp    k1p   s1p   {rhf}  tc1={rhf_tc}
rhfn    k1n   s1n   {rhf}  tc1={rhf_tc}
lhfp    k1p   s1p   {lhf}  tc1={lhf_tc}
lhfn    k1n   s1n   {lhf}  tc1={lhf_tc}
vs1p    s1p   0     {hold}
vs1n    s1n   0     {hold}

* the load sources and DAC2 only need their nodes held near their levels
vz1p    z1p   0     {vdd - 0.3}
vz1n    z1n   0     {vdd - 0.3}
vx2p    x2p   0     0.36
vx2n    x2n   0     0.36

* ----------------------------------------------------------------------------
* Core and its bias
* ----------------------------------------------------------------------------

.include ../circuits/bias.spice

xbias   vdd 0 vrefp vrefn vbp vbp vbn vsn1 vpl1 vcp1 vcm1 vcm2                  bias
xcore   vdd 0 vrefp vrefn x1p x1n x1p x1n z1p z1n x2p x2n
+       pre preb fb1s fb1c fb2s fb2c vsn1 vpl1                                  seam_core

* wire loads between blocks
cw1  x1p   0 20f
cw2  x1n   0 20f
cw3  pre   0 20f
cw4  preb  0 20f
cw5  fb1s  0 20f
cw6  fb1c  0 20f
cw7  fb2s  0 20f
cw8  fb2c  0 20f
cw9  vsn1  0 20f
cw10 vpl1  0 20f
cw11 vbp   0 20f
cw12 vbn   0 20f
cw13 vcp1  0 20f
cw14 vcm1  0 20f
cw15 vcm2  0 20f

.control
let period = 31.25e-9
let first = 2
let count = 8
save i(vx1p) i(vx1n) v(vdd) v(fb1s)

* ----------------------------------------------------------------------------
* Parked DAC
* ----------------------------------------------------------------------------

alterparam parked = 1
reset
tran 0.2n 335n
let jd = (i(vx1p) - i(vx1n)) / 2
let start = (first + 0.5) * period
let stop = (first + count + 0.5) * period
meas tran rest avg jd from=$&start to=$&stop
set rest = "$&rest"

* ----------------------------------------------------------------------------
* Nominal width
* ----------------------------------------------------------------------------

* Periods 2 to 9, each from mid-period, 0.9 ns ahead of FB, to the next
alterparam parked = 0
reset
tran 0.2n 335n
let id = (i(vx1p) - i(vx1n)) / 2
let half = v(vdd)[0] / 2
let from_pulse = (first + 0.5) * period
meas tran tau trig v(fb1s) val=$&half rise=1 td=$&from_pulse targ v(fb1s) val=$&half fall=1 td=$&from_pulse
let charge = vector(count)
let k = 0
while k < count
  let start = (first + k + 0.5) * period
  let stop = start + period
  meas tran window integ id from=$&start to=$&stop
  let charge[k] = window - $rest * period
  let k = k + 1
end
let dac1_charge_fc = mean(abs(charge)) * 1e15
let tau_ns = tau * 1e9
print tau_ns dac1_charge_fc
set tau = "$&tau"
set nominal = "$&dac1_charge_fc"

* ----------------------------------------------------------------------------
* Width 1% of tau longer
* ----------------------------------------------------------------------------

let extra = $tau / 100
let stop_time = 335e-9 + (first + count + 1) * extra
alterparam low_extra = $&extra
reset
tran 0.2n $&stop_time
let extra = $tau / 100
let longer = period + extra
let id = (i(vx1p) - i(vx1n)) / 2
let half = v(vdd)[0] / 2
let from_pulse = first * longer + period / 2
meas tran tau_long trig v(fb1s) val=$&half rise=1 td=$&from_pulse targ v(fb1s) val=$&half fall=1 td=$&from_pulse
let charge = vector(count)
let k = 0
while k < count
  let start = (first + k) * longer + period / 2
  let stop = start + longer
  meas tran long integ id from=$&start to=$&stop
  let charge[k] = long - $rest * longer
  let k = k + 1
end

let width_change_pct = (tau_long / $tau - 1) * 100
* The row bounds the size of the change, so the sign is printed apart.
let dac1_signed_pct = (mean(abs(charge)) * 1e15 / $nominal - 1) * 100 / width_change_pct
let dac1_change_pct = abs(dac1_signed_pct)
print width_change_pct dac1_signed_pct dac1_change_pct
.endc
.end
