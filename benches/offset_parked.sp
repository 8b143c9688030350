* offset_parked.sp    offset with the chopper parked straight and crossed
* ----------------------------------------------------------------------------
* offset_parked.sp    offset moved and left by the chopper, DACs parked
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice

.param trim    = 0

* RST_N low parks both DACs. CLK falls once, at T/2, after CHOP has risen,
* so the chopper toggles once and stays crossed.
vclk    clk0  0     pwl(0 {vdd} {period/2-100p} {vdd} {period/2} 0)
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     0
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* differential input current, i_d a leg
iin     inn   inp   dc {trim} ac 1

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

* full scale at this corner from a lone DAC1 capacitor
vcap    ctop  0     dc 0 ac 1
xcap    ctop  0     cap_cmim w=16.15u l=16.15u

.control

* CHOP rises only once a transient has started, so every DC solution
* below has the chopper straight.
alterparam chop = 1
reset
let period = 31.25e-9

* ----------------------------------------------------------------------------
* Base mode, chopper straight
* ----------------------------------------------------------------------------

dc iin -3u 3u 50n
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
meas dc coarse when y1=0
let low = coarse - 60n
let high = coarse + 60n
dc iin $&low $&high 1n
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
let x1 = v(inp) - v(inn)
meas dc crossing when y1=0
meas dc dvx find x1 when y1=0
set crossing = "$&crossing"
set dvx = "$&dvx"

* The input is set to the null, because a sample's offset left in rails Y1.
* It is altered, not reparsed, so that each operating point that follows
* starts from the last solution of the sweep, because one found from
* nothing failed at some samples.
let rounded = floor($crossing / 1e-10 + 0.5) * 1e-10
set trim = "$&rounded"
alter @iin[dc] = $trim

* The same small-signal run gives the DAC1 capacitance and the Y1 slope a
* unit of input current makes, at 100 kHz, well above the pole of Y1's
* node resistance.
ac lin 1 100k 100k
let cdac = mag(i(vcap)) / (2 * pi * 1e5)
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
let per_amp = period / (imag(1 / y1) / (2 * pi * 1e5))
let full_scale = cdac * 0.8 / period
let base_parked_pct = -$crossing / full_scale * 100
let base_offset_pct = base_parked_pct - cdac * $dvx / period / full_scale * 100
set cdac = "$&cdac"
set per_amp = "$&per_amp"
set full_scale = "$&full_scale"
set base_parked_pct = "$&base_parked_pct"
set base_offset_pct = "$&base_offset_pct"

* ----------------------------------------------------------------------------
* Chopper parked crossed
* ----------------------------------------------------------------------------

* Y1 is read over three periods once the toggle at T/2 has settled.
option trtol=1
let stop = 6 * period
tran 0.1n $&stop
let from = 2.5 * period
let to = 5.5 * period
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
meas tran y1_from find y1 at=$&from
meas tran y1_to find y1 at=$&to
meas tran crossed_from find v(xdut.xseam.chc) at=$&from
meas tran crossed_to find v(xdut.xseam.chc) at=$&to
let half = v(vdd)[0] / 2
if crossed_from < half
  echo offset_parked: error: the chopper did not toggle to crossed
  let crossed_parked_pct = missing_crossed_phase
end
if crossed_to < half
  echo offset_parked: error: the chopper left the crossed phase
  let crossed_parked_pct = missing_crossed_phase
end
let slope = (y1_to - y1_from) / 3
let crossed_parked_pct = ($trim - slope / $per_amp) / $full_scale * 100 * -1

* Half the sum of the two parked states is the offset of every device that
* the chopper leaves in place, half the difference the offset it moves.
let base_parked_pct = $base_parked_pct
let base_offset_pct = $base_offset_pct
let unchopped_pct = (base_parked_pct + crossed_parked_pct) / 2
let chopped_pct = (base_parked_pct - crossed_parked_pct) / 2
print base_parked_pct base_offset_pct crossed_parked_pct chopped_pct unchopped_pct
.endc
.end
