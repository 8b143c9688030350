* offset_chop.sp    input-referred offset with the chopper running
* ----------------------------------------------------------------------------
* offset_chop.sp    input-referred offset in CHOP mode, DACs parked
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice

.param trim    = 0

* RST_N low parks both DACs while CLK runs the chopper. CLK starts high,
* where the operating point converged at every sample tried.
vclk    clk0  0     pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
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
let first = 2
let count = 4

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
* Chopper running
* ----------------------------------------------------------------------------

* The input starts at the base offset's null, so Y1 starts centred. Y1 is
* read at each CLK falling edge, just ahead of the toggle, so each reading
* closes one whole chop state.
option trtol=1
let stop = (count + first + 1) * period
tran 0.1n $&stop
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
let x1 = v(inp) - v(inn)
let half = v(vdd)[0] / 2
let samples = count + 1
let y = vector(samples)
let crossed = vector(samples)
let k = 0
while k < samples
  let at = (first + k + 0.5) * period
  meas tran reading find y1 at=$&at
  let y[k] = reading
  let at = at + period / 2
  meas tran phase find v(xdut.xseam.chc) at=$&at
  let crossed[k] = phase gt half
  let k = k + 1
end

* The window is the count periods from edge first, and toggles counts the
* phase changes that CHC shows in it.
let toggles = 0
let k = 0
while k < count
  let toggles = toggles + abs(crossed[k + 1] - crossed[k])
  let k = k + 1
end
let slope_a = (y[count] - y[0]) / count
let per_amp = $per_amp
let full_scale = $full_scale
let base_parked_pct = $base_parked_pct
let base_offset_pct = $base_offset_pct

* minus the input that nulls Y1's drift, the sign of the base offset
let chop_parked_pct = ($trim - slope_a / per_amp) / full_scale * 100 * -1

* DAC1 pulses end with their plates at X1P - X1N, which the chopper leaves
let from = (first + 0.5) * period
let to = (first + count + 0.5) * period
meas tran dvx_chop avg x1 from=$&from to=$&to
let dac_offset_pct = -$cdac * dvx_chop / period / full_scale * 100
let offset_pct = chop_parked_pct + dac_offset_pct

let dvx_chop_mv = dvx_chop * 1e3
let y1_per_period_uv = slope_a * 1e6
print base_parked_pct base_offset_pct
print chop_parked_pct dvx_chop_mv dac_offset_pct offset_pct y1_per_period_uv toggles
.endc
.end
