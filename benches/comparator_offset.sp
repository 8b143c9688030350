* comparator_offset.sp    comparator thresholds by bisection on single decisions
* ----------------------------------------------------------------------------
* comparator_offset.sp    comparator offset and hysteresis current
* ----------------------------------------------------------------------------

.param period = 31.25n

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

* Reset ends while CLK is low, so the decision at period 1 is the first to
* reach Q.
vdd     vdd   0     {vdd}
vclk    clk0  0     pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclk    ckc   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     pwl(0 0 {0.75*period} 0 {0.75*period+100p} {vdd})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Input, the integrator 2 output branch
* ----------------------------------------------------------------------------

* Each leg sinks the 20 uA of its output branch. The differential part, more
* current out of COMPP for positive Y2, holds a preset value for the
* decisions at periods 0 and 1, then steps to the trial value at period 1.5
* for the decision at period 2. The control section rewrites both sources
* before every trial.
isinkp  compp 0     dc 20u
isinkn  compn 0     dc 20u
itrialp compp 0     pwl(0 0 1n 0)
itrialn 0     compn pwl(0 0 1n 0)

xcomp   vdd 0 compp compn ckc rst_n q qb                                        comparator

cq      q     0     45f
cqb     qb    0     45f

.control
let period = 31.25e-9
let span = 0.2e-6
let halvings = 10
let step_at = 1.5 * period
let step_end = step_at + 100e-12
let preset_read = 1.9 * period
let trial_read = 2.4 * period
let stop = 2.45 * period
let failures = 0
save v(q) v(vdd)
option noinit

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------

* The upward threshold is found after a decision low (preset -span), the
* downward one after a decision high (preset +span), each by halving the
* span from -span to +span on one decision a trial. Q is read 0.4 periods
* after each decision. A preset decision that did not reach Q, or a
* threshold at an end of the span, fails the bench.
foreach sign -1 1
  let preset = $sign * span
  set preset = "$&preset"
  let below = -span
  let above = span
  set below = "$&below"
  set above = "$&above"
  repeat $&halvings
    let trial = ($below + $above) / 2
    alter @itrialp[pwl] = [ 0 $preset $&step_at $preset $&step_end $&trial ]
    alter @itrialn[pwl] = [ 0 $preset $&step_at $preset $&step_end $&trial ]
    tran 0.2n $&stop
    let trial_na = trial * 1e9
    print trial_na
    let half = v(vdd)[0] / 2
    meas tran q_preset find v(q) at=$&preset_read
    meas tran q_trial find v(q) at=$&trial_read
    let failures = failures + ((q_preset gt half) ne ($sign gt 0))
    if q_trial gt half
      set above = "$&trial"
    else
      set below = "$&trial"
    end
    set q_preset = "$&q_preset"
    destroy $curplot
  end
  let threshold = ($below + $above) / 2
  let width = $above - $below
  let failures = failures + ($below le -span) + ($above ge span)
  if $sign lt 0
    set threshold_up = "$&threshold"
    set q_early_v = "$q_preset"
  else
    set threshold_down = "$&threshold"
  end
  set width = "$&width"
end

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------

* Each threshold is the middle of a bracket one resolution wide, so the
* offset is known to half a resolution and the hysteresis to one.
if failures gt 0
  echo comparator_offset failed: a preset decision did not reach Q or a threshold lies at an end of the span
else
  let q_early_v = $q_early_v
  let comparator_offset_na = ($threshold_up + $threshold_down) / 2 * 1e9
  let comparator_hysteresis_na = ($threshold_up - $threshold_down) * 1e9
  let resolution_na = $width * 1e9
  print q_early_v comparator_offset_na comparator_hysteresis_na resolution_na
end
.endc
.end
