* startup.sp    bias start-up from a slow supply ramp, clock stopped
* ----------------------------------------------------------------------------
* startup.sp    bias start-up current and settling time
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice

* on_state = 0 ramps VDD from 0 V over 10 us. on_state = 1 starts at full
* supply with the core's diode node held on for the operating point and let
* go at t = 0, so a core that cannot hold itself on still gives a run.
.param on_state = 0
.param ramp     = 10u
.param vng_on   = 0.3

vdd     vdd   0     pwl(0 {on_state*vdd} {ramp} {vdd})
.ic v(xdut.xseam.xbias.vng) = {on_state*vng_on}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100
rinp    inp   0     1meg
cinp    inp   0     2p
rinn    inn   0     1meg
cinn    inn   0     2p

* clock stopped low, reset released with the supply
xclk    clk   0     vdd 0 sg13g2_buf_4
xrst    rst_n vdd   vdd 0 sg13g2_buf_1
vchop   chop  0     0

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

.control
* The sink current is read as the voltage on its rppd pair, a net that the
* extracted core keeps, so both runs compare the same resistor.
save v(xdut.xseam.xcore.sn1p) v(vdd) v(xdut.xseam.xbias.sk) v(xdut.xseam.xbias.su)
tran 20n 30u
let source = v(xdut.xseam.xcore.sn1p)
meas tran ramped avg source from=28u to=30u
meas tran core_v avg v(xdut.xseam.xbias.sk) from=28u to=30u
meas tran injector_v avg v(xdut.xseam.xbias.su) from=28u to=30u
let error = abs(source / ramped - 1)
meas tran last_out when error=0.05 cross=last

alterparam on_state = 1
reset
save v(xdut.xseam.xcore.sn1p)
tran 20n 30u
let source = v(xdut.xseam.xcore.sn1p)
meas tran on avg source from=28u to=30u

let bias_ratio = tran1.ramped / on
let settle_us = (tran1.last_out - 10e-6) * 1e6
if settle_us < 0
  let settle_us = 0
end
let source_mv = on * 1e3
let core_mv = tran1.core_v * 1e3
let injector_mv = tran1.injector_v * 1e3
print bias_ratio settle_us source_mv core_mv injector_mv
.endc
.end
