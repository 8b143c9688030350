* stability.sp    loop gain of the two CMFB loops and the bias reference loop
* ----------------------------------------------------------------------------
* stability.sp    phase margin at each loop's port pair
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice

vclk    clk0  0     0
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     0
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

iin     inn   inp   dc 0

* ----------------------------------------------------------------------------
* Probes: a series voltage and a shunt current at each break
* ----------------------------------------------------------------------------

* Each loop is broken between the amplifier output (O) and the gate net (G).
* With vo = -V(O)/V(G) from the voltage run and io = i(V)/i(G) from the
* current run, the loop gain is (vo io - 1)/(vo + io + 2), which holds for
* any impedance on either side of the break.
vb1     g1    o1    dc 0 ac 0
ib1     0     g1    dc 0 ac 0
vc1     g2    o2    dc 0 ac 0
ic1     0     g2    dc 0 ac 0
vc2     g3    o3    dc 0 ac 0
ic2     0     g3    dc 0 ac 0

* The booster loops are broken on both legs at once, in phase for the common
* mode and in antiphase for the differential mode.
vbp     gp    bop   dc 0 ac 0
ibp     0     gp    dc 0 ac 0
vbn     gn    bon   dc 0 ac 0 0
ibn     0     gn    dc 0 ac 0 0

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop o1 g1 o2 g2 o3 g3
+       x2p x2n x2p x2n compp compn compp compn bop gp bon gn  seam_open
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

.control

* bias reference loop
alter @vb1[acmag] = 1
ac dec 20 100 1g
let vo = -v(o1) / v(g1)
alter @vb1[acmag] = 0
alter @ib1[acmag] = 1
ac dec 20 100 1g
let io = i(vb1) / (1 - i(vb1))
let loop = (ac1.vo * io - 1) / (ac1.vo + io + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac bias_ugf_hz when loop_db=0 fall=1
meas ac bias_phase find loop_deg at=$&bias_ugf_hz
let bias_pm_deg = 180 + bias_phase
print bias_pm_deg
alter @ib1[acmag] = 0

* integrator 1 CMFB
alter @vc1[acmag] = 1
ac dec 20 100 1g
let vo = -v(o2) / v(g2)
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 100 1g
let io = i(vc1) / (1 - i(vc1))
let loop = (ac3.vo * io - 1) / (ac3.vo + io + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac int1_cmfb_ugf_hz when loop_db=0 fall=1
meas ac int1_cmfb_phase find loop_deg at=$&int1_cmfb_ugf_hz
let int1_cmfb_pm_deg = 180 + int1_cmfb_phase
print int1_cmfb_pm_deg
alter @ic1[acmag] = 0

* integrator 2 CMFB
alter @vc2[acmag] = 1
ac dec 20 100 1g
let vo = -v(o3) / v(g3)
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 100 1g
let io = i(vc2) / (1 - i(vc2))
let loop = (ac5.vo * io - 1) / (ac5.vo + io + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac int2_cmfb_ugf_hz when loop_db=0 fall=1
meas ac int2_cmfb_phase find loop_deg at=$&int2_cmfb_ugf_hz
let int2_cmfb_pm_deg = 180 + int2_cmfb_phase
print int2_cmfb_pm_deg
alter @ic2[acmag] = 0

* integrator 1 boosters, differential mode
alter @vbn[acphase] = 180
alter @ibn[acphase] = 180
alter @vbp[acmag] = 1
alter @vbn[acmag] = 1
ac dec 20 1e3 3g
let vo = -v(bop) / v(gp)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 1
alter @ibn[acmag] = 1
ac dec 20 1e3 3g
let io = i(vbp) / (1 - i(vbp))
let loop = (ac7.vo * io - 1) / (ac7.vo + io + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac booster_dm_ugf_hz when loop_db=0 fall=1
meas ac booster_dm_phase find loop_deg at=$&booster_dm_ugf_hz
let booster_dm_pm_deg = 180 + booster_dm_phase
print booster_dm_pm_deg
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0

* integrator 1 boosters, common mode
alter @vbn[acphase] = 0
alter @ibn[acphase] = 0
alter @vbp[acmag] = 1
alter @vbn[acmag] = 1
ac dec 20 1e3 3g
let vo = -v(bop) / v(gp)
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 1
alter @ibn[acmag] = 1
ac dec 20 1e3 3g
let io = i(vbp) / (1 - i(vbp))
let loop = (ac9.vo * io - 1) / (ac9.vo + io + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac booster_cm_ugf_hz when loop_db=0 fall=1
meas ac booster_cm_phase find loop_deg at=$&booster_cm_ugf_hz
let booster_cm_pm_deg = 180 + booster_cm_phase
print booster_cm_pm_deg
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
.endc
.end
