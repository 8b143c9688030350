* dac_fixture.spice
* ----------------------------------------------------------------------------
* dac_fixture.spice    DACs with forced decisions and ammeters
* ----------------------------------------------------------------------------

* Q runs 0, 1, 1, 0 from the first period after reset and then repeats, so
* every pulse sign follows each previous sign once in four periods, and the
* state of integrator 1 swings evenly about zero. ones = 3 or 1 gives 1, 1,
* 1, 0 or 1, 0, 0, 0 instead. Setting parked to 1 holds
* RST_N low for the whole run, which parks both DACs: precharge on, output
* switches off. The ammeters sit between the core and the integrator inputs.

.param period    = 31.25n
.param low_extra = 0
.param parked    = 0
.param trim      = 0
.param ones      = 2
.param step      = 0
.param chop      = 0

* ----------------------------------------------------------------------------
* Supplies, references, clock, reset and decisions
* ----------------------------------------------------------------------------

vdd     vdd   0     {vdd}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100

* the low phase grows by low_extra, the high phase stays T/2
vclk    clk0  0     pulse(0 {vdd} 0 100p 100p {period/2-100p} {period+low_extra})
xclk    clk   clk0  vdd 0 sg13g2_buf_4
* RST_N rises in the high phase of period 1, clear of the CLK edge at which
* the phase gates release the DACs, so the first pulse is always in period 2.
vrst    rst0  0     pwl(0 0 {1.25*period} 0 {1.25*period+100p} {vdd*(1-parked)})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

vq      q0    0     pulse(0 {vdd} {3*(period+low_extra)+period/4} 100p 100p {ones*(period+low_extra)-100p} {4*(period+low_extra)})
xq      q     q0    vdd 0 sg13g2_buf_2
xqb     qb    q0    vdd 0 sg13g2_inv_2

* ----------------------------------------------------------------------------
* Input source, 1 Mohm and 2 pF a leg
* ----------------------------------------------------------------------------

* Q is forced, so no loop takes out the offset of integrator 1. A bench can
* set trim to minus that offset, which centres Y1 as the modulator would.
iin     x1n   x1p   dc {trim}
* A DC input for runs at another ones density steps on with the release of
* reset, because the DACs are parked before it and Y1 would saturate.
istep   x1n   x1p   pwl(0 0 {1.25*period} 0 {1.25*period+1n} {step})

rinp    x1p   0     1meg
cinp    x1p   0     2p
rinn    x1n   0     1meg
cinn    x1n   0     2p

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias   vdd 0 vrefp vrefn vbp vbp vbn vsn1 vpl1 vcp1 vcm1 vcm2                  bias
xcore   vdd 0 vrefp vrefn c1p c1n d1p d1n l1p l1n c2p c2n
+       pre preb fb1s fb1c fb2s fb2c vsn1 vpl1                                  seam_core
xchop   vdd 0 c1p c1n d1p d1n z1p z1n l1p l1n chs chc cls clc                   chopper
xint1   vdd 0 x1p x1n z1p z1n l1p l1n x2p x2n vbp vbn vcp1 vcm1 cmg1 cmg1
+       gp1 gp1 gn1 gn1                                                         integrator1
xint2   vdd 0 x2p x2n compp compn vbp vbn vsn1 vpl1 vcp1 vcm2 cmg2 cmg2         integrator2
xcomp   vdd 0 compp compn ckc rst_n qcomp qbcomp                                comparator
xphase  vdd 0 clk rst_n chop q qb pre preb fb1s fb1c fb2s fb2c ckc dout
+       chs chc cls clc                                                         phase_gates
vchop   chop  0     pwl(0 0 100p {chop * vdd})
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

vx1p    c1p   x1p   0
vx1n    c1n   x1n   0
vx2p    c2p   x2p   0
vx2n    c2n   x2n   0

* wire loads between blocks
cw1  x1p   0 20f
cw2  x1n   0 20f
cw3  z1p   0 20f
cw4  z1n   0 20f
cw5  x2p   0 20f
cw6  x2n   0 20f
cw7  compp 0 20f
cw8  compn 0 20f
cw9  qcomp 0 20f
cw10 qbcomp 0 20f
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
cw22 vcp1  0 20f
cw23 vcm1  0 20f
cw24 vcm2  0 20f
cw25 cmg1  0 20f
cw26 cmg2  0 20f
cw27 d1p   0 20f
cw28 d1n   0 20f
cw29 l1p   0 20f
cw30 l1n   0 20f
cw31 chs   0 20f
cw32 chc   0 20f
cw33 cls   0 20f
cw34 clc   0 20f
