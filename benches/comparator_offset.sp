* comparator_offset.sp    comparator threshold from a slow input ramp
* ----------------------------------------------------------------------------
* comparator_offset.sp    comparator offset and hysteresis current
* ----------------------------------------------------------------------------

.param period = 31.25n
.param span   = 0.2u
.param steps  = 40

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vclk    clk0  0     pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclk    ckc   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     pwl(0 0 {1.25*period} 0 {1.25*period+100p} {vdd})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Input, the integrator 2 output branch
* ----------------------------------------------------------------------------

* Each leg sinks the 20 uA of its output branch. The differential part, more
* current out of COMPP for positive Y2, ramps from -span to +span over steps
* periods from period 4 and back down over as many.
.param up   = {4*period}
.param top  = {(4+steps)*period}
.param down = {(4+2*steps)*period}
isinkp  compp 0     dc 20u
isinkn  compn 0     dc 20u
irampp  compp 0     pwl(0 {-span} {up} {-span} {top} {span} {down} {-span})
irampn  0     compn pwl(0 {-span} {up} {-span} {top} {span} {down} {-span})

xcomp   vdd 0 compp compn ckc rst_n q qb                                        comparator

cq      q     0     45f
cqb     qb    0     45f

.control
let period = 31.25e-9
let span = 0.2e-6
let steps = 40
let rate = 2 * span / (steps * period)
let stop = (5 + 2 * steps) * period
save v(q) v(qb) v(ckc) v(compp) v(compn) v(vdd)
tran 0.1n $&stop

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------

* Q starts low well below the threshold. The decision that first flips Q is
* taken at the CLK rising edge before the Q crossing.
let half = v(vdd)[0] / 2
let early = 5.9 * period
meas tran q_early find v(q) at=$&early
let from_up = 4 * period
let from_down = (4 + steps) * period
meas tran q_rise when v(q)=$&half rise=1 from=$&from_up
meas tran q_fall when v(q)=$&half fall=1 from=$&from_down
let edge_up = floor(q_rise / period) * period
let edge_down = floor(q_fall / period) * period
let threshold_up = -span + rate * (edge_up - 4 * period)
let threshold_down = span - rate * (edge_down - (4 + steps) * period)
let q_early_v = q_early
let comparator_offset_na = (threshold_up + threshold_down) / 2 * 1e9
let comparator_hysteresis_na = (threshold_up - threshold_down) * 1e9
let resolution_na = rate * period * 1e9
print q_early_v comparator_offset_na comparator_hysteresis_na resolution_na
.endc
.end
