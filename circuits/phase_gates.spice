* phase_gates.spice
* ----------------------------------------------------------------------------
* phase_gates.spice    DAC phase generator, decision steering and output flop
* ----------------------------------------------------------------------------

.subckt phase_gates VDD VSS CLK RST_N Q QB PRE PREB FB1S FB1C FB2S FB2C CKC DOUT

* clock and reset
* RST_N is asserted at once but released on a rising edge of CLK. Released
* while CLK is low, it would start a feedback phase that the next rising edge
* cuts to a runt. A release close to the edge may leave the flop undecided,
* but nothing reads it before CLK falls, half a period later.
xclock_n        clock_n        CLK            VDD VSS                                         sg13g2_inv_2     ; drives a21oi_1 and flop clock
xrelease        run            reset          CLK            VDD            RST_N    VDD VSS  sg13g2_dfrbp_1   ; smallest kit flop with asynchronous reset

* precharge phase
* Reset enters both gates as a high clock, so entering reset runs through the
* same handshake as a clock edge and never overlaps the phases.
xprecharge_n    precharge_n    CLK            reset          dac_idle       VDD VSS           sg13g2_o21ai_1   ; light load, fast turn-off
xprecharge      precharge      clock_n        run            dac_busy       VDD VSS           sg13g2_a21oi_1   ; light load, fast turn-off
xpre            PRE            precharge_n    VDD VSS                                         sg13g2_inv_2     ; 3 um NMOS plus wire
xpreb           PREB           precharge      VDD VSS                                         sg13g2_inv_4     ; 6 um PMOS plus wire

* feedback phase
xfeedback       feedback       CLK            reset          precharge_busy VDD VSS           sg13g2_nor3_2    ; x2 sets t_no, fans out to two nand2_2

* decision steering
* Q and QB are gated separately, so a decision with Q equal to QB, at either
* rail or mid-rail, selects neither DAC phase.
xq_n            q_n            Q              VDD VSS                                         sg13g2_inv_1     ; minimum load on comparator
xqb_n           qb_n           QB             VDD VSS                                         sg13g2_inv_1     ; minimum load on comparator
xselect_s       select_s       Q              qb_n           VDD VSS                          sg13g2_nor2_1    ; static during FB
xselect_c       select_c       QB             q_n            VDD VSS                          sg13g2_nor2_1    ; static during FB
xstraight_n     straight_n     feedback       select_s       VDD VSS                          sg13g2_nand2_2   ; drives two inv_4
xcrossed_n      crossed_n      feedback       select_c       VDD VSS                          sg13g2_nand2_2   ; drives two inv_4

* switch drivers
xfb1s           FB1S           straight_n     VDD VSS                                         sg13g2_inv_4     ; 2 x 36 um NMOS plus wire
xfb1c           FB1C           crossed_n      VDD VSS                                         sg13g2_inv_4     ; 2 x 36 um NMOS plus wire
xfb2s           FB2S           straight_n     VDD VSS                                         sg13g2_inv_4     ; 2 x 12 um NMOS, leads FB1S by under 0.1 ns
xfb2c           FB2C           crossed_n      VDD VSS                                         sg13g2_inv_4     ; 2 x 12 um NMOS, leads FB1C by under 0.1 ns

* handshake sensed at the switch pins
* The gates read the outputs themselves, so t_no includes the driver delay
* and the switch load at every corner.
xdac1_idle      dac1_idle      FB1S           FB1C           VDD VSS                          sg13g2_nor2_1    ; small load on FB1
xdac2_idle      dac2_idle      FB2S           FB2C           VDD VSS                          sg13g2_nor2_1    ; small load on FB2
xdac_busy       dac_busy_early dac1_idle      dac2_idle      VDD VSS                          sg13g2_nand2_1   ; minimum size
xdac_busy_late  dac_busy       dac_busy_early VDD VSS                                         sg13g2_buf_1     ; holds t_no over 0.3 ns at ff, 1.32 V, -40 C
xdac_idle       dac_idle       dac_busy       VDD VSS                                         sg13g2_inv_1     ; minimum size
xprecharge_busy precharge_busy PRE            PREB           VDD VSS                          sg13g2_nand2b_1  ; minimum size

* comparator clock
xckc            CKC            CLK            VDD VSS                                         sg13g2_buf_4     ; 30 fF plus wire

* output flop
* DOUT leaves reset with the phases, so its first bit is the first fed back.
xdout           DOUT           dout_n         clock_n        Q              run      VDD VSS  sg13g2_dfrbp_1   ; one flop load on DOUT

* wire loads
* The nets that leave the block carry their 20 fF in seam.spice, DOUT here.
cclock_n        clock_n        VSS      5f
crun            run            VSS      5f
creset          reset          VSS      5f
cprecharge_n    precharge_n    VSS      5f
cprecharge      precharge      VSS      5f
cfeedback       feedback       VSS      5f
cq_n            q_n            VSS      5f
cqb_n           qb_n           VSS      5f
cselect_s       select_s       VSS      5f
cselect_c       select_c       VSS      5f
cstraight_n     straight_n     VSS      5f
ccrossed_n      crossed_n      VSS      5f
cdac1_idle      dac1_idle      VSS      5f
cdac2_idle      dac2_idle      VSS      5f
cdac_busy       dac_busy       VSS      5f
cdac_busy_early dac_busy_early VSS      5f
cdac_idle       dac_idle       VSS      5f
cprecharge_busy precharge_busy VSS      5f
cdout_n         dout_n         VSS      5f
cdout           DOUT           VSS      20f

.ends phase_gates
