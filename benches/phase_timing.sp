* phase_timing.sp    DAC phase non-overlap and chopper edges at the switch gates, reset release
* ----------------------------------------------------------------------------
* phase_timing.sp    phase gate timing on the real switch loads
* ----------------------------------------------------------------------------

.param period  = 31.25n
.param release = {0.25*period}
.param chop_on = {0.25*period}

* ----------------------------------------------------------------------------
* Supplies, references, clock and reset
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100

vclk    clk0  0     pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     pwl(0 0 {release} 0 {release+100p} {vdd})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* CHOP rises while CLK is high, after the phase flop has been cleared, so
* the chopper toggles at every falling edge from the first on.
vchop   chop0 0     pwl(0 0 {chop_on} 0 {chop_on+100p} {vdd})
xchop   chop  chop0 vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Comparator input
* ----------------------------------------------------------------------------

* The integrator 2 output branch sinks about 20 uA a leg. A 4 uA difference
* that changes sign in the middle of every low phase makes the decisions
* alternate, so both steering paths run.
icompp  compp 0     pulse(18u 22u {0.75*period} 100p 100p {period-100p} {2*period})
icompn  compn 0     pulse(22u 18u {0.75*period} 100p 100p {period-100p} {2*period})

* ----------------------------------------------------------------------------
* Integrator nodes held at their operating point (tt)
* ----------------------------------------------------------------------------

vx1p    x1p   0     0.346
vx1n    x1n   0     0.346
vz1p    z1p   0     0.925
vz1n    z1n   0     0.925
vx2p    x2p   0     0.357
vx2n    x2n   0     0.357

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias   vdd 0 vrefp vrefn vbp vbp vbn vsn1 vpl1 vcp1 vcm1 vcm2                  bias
xcore   vdd 0 vrefp vrefn x1p x1n d1p d1n l1p l1n x2p x2n
+       pre preb fb1s fb1c fb2s fb2c vsn1 vpl1                                  seam_core
xchopper vdd 0 x1p x1n d1p d1n z1p z1n l1p l1n chs chc cls clc                  chopper
xcomp   vdd 0 compp compn ckc rst_n q qb                                        comparator
xphase  vdd 0 clk rst_n chop q qb pre preb fb1s fb1c fb2s fb2c ckc dout
+       chs chc cls clc                                                         phase_gates
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

* wire loads between blocks, as in the modulator
cw7  compp 0 20f
cw8  compn 0 20f
cw9  q     0 20f
cw10 qb    0 20f
cw11 pre   0 20f
cw12 preb  0 20f
cw13 fb1s  0 20f
cw14 fb1c  0 20f
cw15 fb2s  0 20f
cw16 fb2c  0 20f
cw17 ckc   0 20f
cw18 vbp   0 20f
cw19 vbn   0 20f
cw20 vsn1  0 20f
cw21 vpl1  0 20f
cw34 d1p   0 20f
cw35 d1n   0 20f
cw36 l1p   0 20f
cw37 l1n   0 20f
cw38 chs   0 20f
cw39 chc   0 20f
cw40 cls   0 20f
cw41 clc   0 20f

.control
let period = 31.25e-9
set wr_singlescale
save v(vdd) v(clk) v(rst_n) v(q) v(qb) v(pre) v(preb) v(fb1s) v(fb1c) v(fb2s) v(fb2c)
save v(chs) v(chc) v(cls) v(clc) v(d1p) v(d1n) v(l1p) v(l1n)

* ----------------------------------------------------------------------------
* Running phases
* ----------------------------------------------------------------------------

* Reset is released in the first high phase. Periods 2 to 5 hold two
* straight and two crossed pulses.
tran 50p 195n
set timing_plot = $curplot
wrdata phase_timing_run v(clk) v(pre) v(preb) v(fb1s) v(fb1c) v(fb2s) v(fb2c) v(q) v(qb)
wrdata phase_timing_chop v(clk) v(chs) v(chc) v(cls) v(clc) v(fb1s) v(fb1c) v(d1p) v(d1n) v(l1p) v(l1n)

* A precharge switch conducts while PRE is high or PREB is low, so the
* precharge phase ends when the later of the two crosses VDD/2 and starts
* when the earlier does. The feedback phase is the same over its four gates.
let half = v(vdd)[0] / 2
let pre_on = v(pre) - half
let preb_on = half - v(preb)
let precharge = (pre_on + preb_on + abs(pre_on - preb_on)) / 2
let fb1 = (v(fb1s) + v(fb1c) + abs(v(fb1s) - v(fb1c))) / 2 - half
let fb2 = (v(fb2s) + v(fb2c) + abs(v(fb2s) - v(fb2c))) / 2 - half
let feedback = (fb1 + fb2 + abs(fb1 - fb2)) / 2
let clock = v(clk) - half

let count = 4
let to_feedback = vector(count)
let to_precharge = vector(count)
let delay = vector(count)
let failed = 0
let k = 0
while k < count
  let falling = (k + 2.5) * period - 1n
  let rising = (k + 3) * period - 1n

  let clock_fall = -1
  let precharge_off = -1
  let feedback_on = -1
  let fb1_on = -1
  meas tran clock_fall when clock=0 fall=1 td=$&falling
  meas tran precharge_off when precharge=0 fall=1 td=$&falling
  meas tran feedback_on when feedback=0 rise=1 td=$&falling
  meas tran fb1_on when fb1=0 rise=1 td=$&falling

  let feedback_off = -1
  let precharge_on = -1
  meas tran feedback_off when feedback=0 fall=1 td=$&rising
  meas tran precharge_on when precharge=0 rise=1 td=$&rising

  if clock_fall < 0 | precharge_off < 0 | feedback_on < 0 | fb1_on < 0
    let failed = failed + 1
  end
  if feedback_off < 0 | precharge_on < 0
    let failed = failed + 1
  end
  let to_feedback[k] = feedback_on - precharge_off
  let to_precharge[k] = precharge_on - feedback_off
  let delay[k] = fb1_on - clock_fall
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Chopper gates in the same periods
* ----------------------------------------------------------------------------

* The phase toggles at every falling edge. A sink switch is on while its gate
* is above VDD/2 and a load switch while its gate is below, so overlap is the
* time from the gate turning on to the gate turning off crossing VDD/2, and
* a negative overlap is a gap. The drains are read 1 ns before CLK falls and
* over the next 4 ns, in which X1 and Z1 are held.
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
let gate_delay = vector(4) * 0
let gate_edge = vector(4) * 0
let chop_lead = vector(count)
let sink_overlap = vector(count)
let load_overlap = vector(count)
let drain_dip = vector(count)
let drain_rise = vector(count)
let k = 0
while k < count
  let falling = (k + 2.5) * period - 1n
  let settled = falling + 4n
  let clock_fall = -1
  let fb1_on = -1
  meas tran clock_fall when clock=0 fall=1 td=$&falling
  meas tran fb1_on when fb1=0 rise=1 td=$&falling
  if clock_fall < 0 | fb1_on < 0
    let failed = failed + 1
  end

  let crossing = vector(4)
  let rose = vector(4)
  let g = 0
  foreach gate chs chc cls clc
    let cross_at = -1
    let gate_level = -10
    let edge_time = -1
    meas tran cross_at when v($gate)=half cross=1 td=$&falling
    meas tran gate_level find v($gate) at=$&settled
    if gate_level > half
      meas tran edge_time trig v($gate) val=$&low rise=1 td=$&falling targ v($gate) val=$&high rise=1 td=$&falling
    else
      meas tran edge_time trig v($gate) val=$&high fall=1 td=$&falling targ v($gate) val=$&low fall=1 td=$&falling
    end
    if cross_at < 0 | edge_time < 0 | cross_at > settled | gate_level < -5
      let failed = failed + 1
    end
    let crossing[g] = cross_at - clock_fall
    let rose[g] = gate_level gt half
    let gate_delay[g] = max(gate_delay[g], crossing[g])
    let gate_edge[g] = max(gate_edge[g], edge_time)
    let g = g + 1
  end
  * each pair swaps, and the load pair in step with the sinks (CLS with CHC)
  if rose[0] eq rose[1] | rose[2] eq rose[3] | rose[2] ne rose[1]
    let failed = failed + 1
  end
  let sink_overlap[k] = (crossing[1] - crossing[0]) * (2 * rose[0] - 1)
  let load_overlap[k] = (crossing[3] - crossing[2]) * (1 - 2 * rose[2])
  let chop_lead[k] = fb1_on - clock_fall - vecmax(crossing)

  let dip = 0
  foreach drain d1p d1n
    let before = -1
    let lowest = -1
    meas tran before find v($drain) at=$&falling
    meas tran lowest min v($drain) from=$&falling to=$&settled
    if before < 0 | lowest < 0
      let failed = failed + 1
    end
    let dip = max(dip, before - lowest)
  end
  let lift = 0
  foreach drain l1p l1n
    let before = -1
    let highest = -1
    meas tran before find v($drain) at=$&falling
    meas tran highest max v($drain) from=$&falling to=$&settled
    if before < 0 | highest < 0
      let failed = failed + 1
    end
    let lift = max(lift, highest - before)
  end
  let drain_dip[k] = dip
  let drain_rise[k] = lift
  let k = k + 1
end

let chs_delay_ns = gate_delay[0] * 1e9
let chc_delay_ns = gate_delay[1] * 1e9
let cls_delay_ns = gate_delay[2] * 1e9
let clc_delay_ns = gate_delay[3] * 1e9
let chop_lead_ns = vecmin(chop_lead) * 1e9
let sink_overlap_ns = vecmin(sink_overlap) * 1e9
let load_overlap_ns = vecmin(load_overlap) * 1e9
let sink_edge_ns = max(gate_edge[0], gate_edge[1]) * 1e9
let load_edge_ns = max(gate_edge[2], gate_edge[3]) * 1e9
let sink_drain_dip_mv = vecmax(drain_dip) * 1e3
let load_drain_rise_mv = vecmax(drain_rise) * 1e3

let t_no_fb_ns = vecmin(to_feedback) * 1e9
let t_no_pre_ns = vecmin(to_precharge) * 1e9
let t_no_min_ns = min(t_no_fb_ns, t_no_pre_ns)
let t_no_max_ns = max(vecmax(to_feedback), vecmax(to_precharge)) * 1e9
let fb_delay_ns = vecmax(delay) * 1e9

* ----------------------------------------------------------------------------
* Reset released around a rising clock edge
* ----------------------------------------------------------------------------

* The clock source rises at 31.25 ns, and RST_N is released from 2 ns before
* to 0.3 ns after. A feedback pulse that starts and ends within 5 ns of the
* release is a runt. Overlap is the first stretch in which both phases
* conduct. Every run must reach a whole feedback pulse by 100 ns.
let runt_ns = 0
let release_overlap_ns = 0
foreach release_at 29.25n 30.25n 30.65n 30.95n 31.1n 31.25n 31.4n 31.55n
  alterparam release = $release_at
  reset
  tran 50p 100n
  wrdata phase_release_$release_at v(clk) v(rst_n) v(pre) v(preb) v(fb1s) v(fb1c) v(fb2s) v(fb2c)

  let start = $release_at
  let half = v(vdd)[0] / 2
  let pre_on = v(pre) - half
  let preb_on = half - v(preb)
  let precharge = (pre_on + preb_on + abs(pre_on - preb_on)) / 2
  let fb1 = (v(fb1s) + v(fb1c) + abs(v(fb1s) - v(fb1c))) / 2 - half
  let fb2 = (v(fb2s) + v(fb2c) + abs(v(fb2s) - v(fb2c))) / 2 - half
  let feedback = (fb1 + fb2 + abs(fb1 - fb2)) / 2
  let both = (precharge + feedback - abs(precharge - feedback)) / 2
  let window_end = start + 5n

  let pulse_on = -1
  let pulse_off = -1
  let width = 0
  meas tran pulse_on when feedback=0 rise=1 td=$&start
  if pulse_on < 0
    let {$timing_plot}.failed = {$timing_plot}.failed + 1
  end
  if pulse_on > 0 & pulse_on < window_end
    meas tran pulse_off when feedback=0 fall=1 td=$&pulse_on
    if pulse_off < pulse_on
      let {$timing_plot}.failed = {$timing_plot}.failed + 1
    end
    if pulse_off < window_end
      let width = pulse_off - pulse_on
    end
  end
  let stop = start + {$timing_plot}.period
  let overlap = 0
  meas tran both_peak max both from=$&start to=$&stop
  if both_peak > 0
    let overlap_on = -1
    let overlap_off = -1
    meas tran overlap_on when both=0 rise=1 td=$&start
    meas tran overlap_off when both=0 fall=1 td=$&overlap_on
    if overlap_on < 0 | overlap_off < overlap_on
      let {$timing_plot}.failed = {$timing_plot}.failed + 1
    end
    let overlap = overlap_off - overlap_on
  end
  echo "release at $release_at: runt $&width s, overlap $&overlap s"
  let {$timing_plot}.runt_ns = max({$timing_plot}.runt_ns, width * 1e9)
  let {$timing_plot}.release_overlap_ns = max({$timing_plot}.release_overlap_ns, overlap * 1e9)
end
setplot $timing_plot

if failed > 0
  echo "phase_timing: $&failed measurements found no crossing or a chopper pair that did not swap in step"
  quit 1
end
print t_no_min_ns t_no_max_ns fb_delay_ns t_no_fb_ns t_no_pre_ns
print runt_ns release_overlap_ns
print chs_delay_ns chc_delay_ns cls_delay_ns clc_delay_ns chop_lead_ns
print sink_overlap_ns load_overlap_ns sink_edge_ns load_edge_ns sink_drain_dip_mv load_drain_rise_mv
.endc
.end
