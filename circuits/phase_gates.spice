* phase_gates.spice
* ----------------------------------------------------------------------------
* phase_gates.spice    DAC phase generator, decision steering and output flop
* ----------------------------------------------------------------------------

.subckt phase_gates VDD VSS CLK RST_N CHOP Q QB PRE PREB FB1S FB1C FB2S FB2C CKC DOUT
+ CHS CHC CLS CLC

* clock and reset
* RST_N is asserted at once but released on a rising edge of CLK. Released
* while CLK is low, it would start a feedback phase that the next rising edge
* cuts to a runt. A release close to the edge may leave the flop undecided,
* but nothing reads it before CLK falls, half a period later.
xclock_n        clock_n        CLK            VDD VSS                                         sg13g2_inv_4     ; PREB turns off no later than PRE
xrelease        run            reset          CLK            VDD            RST_N    VDD VSS  sg13g2_dfrbp_1   ; smallest kit flop with asynchronous reset

* precharge phase
* Reset enters both gates as a high clock, so entering reset runs through the
* same handshake as a clock edge and never overlaps the phases. PRE and PREB
* differ by one inversion from CLK, so their drivers are sized to switch
* together rather than for speed.
xprecharge_n    precharge_n    CLK            reset          dac_idle       VDD VSS           sg13g2_o21ai_1   ; light load, fast turn-off
xprecharge      precharge      clock_n        run            dac_busy       VDD VSS           sg13g2_a21oi_1   ; light load, fast turn-off
xpre            PRE            precharge_n    VDD VSS                                         sg13g2_inv_1     ; 3 um NMOS plus wire, slowed to meet PREB
xpreb           PREB           precharge      VDD VSS                                         sg13g2_inv_8     ; 6 um PMOS plus wire, load slows a21oi to meet PRE

* feedback phase
* precharge_busy comes last, so it takes the input next to VDD in the PMOS
* stack, which adds the last part of t_no.
xfeedback       feedback       precharge_busy reset          CLK            VDD VSS           sg13g2_nor3_2    ; x2 fans out to two nand2_2

* decision steering
* Q and QB are gated separately, so a decision with Q equal to QB, at either
* rail or mid-rail, selects neither DAC phase.
xq_n            q_n            Q              VDD VSS                                         sg13g2_inv_1     ; minimum load on comparator
xqb_n           qb_n           QB             VDD VSS                                         sg13g2_inv_1     ; minimum load on comparator
xselect_s       select_s       Q              qb_n           VDD VSS                          sg13g2_nor2_1    ; static during FB
xselect_c       select_c       QB             q_n            VDD VSS                          sg13g2_nor2_1    ; static during FB
xstraight_n     straight_n     feedback       select_s       VDD VSS                          sg13g2_nand2_2   ; drives inv_8 and inv_4
xcrossed_n      crossed_n      feedback       select_c       VDD VSS                          sg13g2_nand2_2   ; drives inv_8 and inv_4

* switch drivers
* Each driver gives its switches about the same edge, so FB1 and FB2 switch
* together and the handshake sees a fast edge at every corner.
xfb1s           FB1S           straight_n     VDD VSS                                         sg13g2_inv_8     ; 2 x 36 um NMOS plus wire
xfb1c           FB1C           crossed_n      VDD VSS                                         sg13g2_inv_8     ; 2 x 36 um NMOS plus wire
xfb2s           FB2S           straight_n     VDD VSS                                         sg13g2_inv_4     ; 2 x 12 um NMOS plus wire, half the FB1 load
xfb2c           FB2C           crossed_n      VDD VSS                                         sg13g2_inv_4     ; 2 x 12 um NMOS plus wire, half the FB1 load

* handshake sensed at the switch pins
* The gates read the outputs themselves, so t_no includes the driver delay
* and the switch load at every corner. The delay buffers set t_no at 0.3 ns
* to 1 ns between the flow's fast and slow Liberty corners with their 5%
* derates, which leaves about 10% of that range for skew.
xdac1_idle      dac1_idle      FB1S           FB1C           VDD VSS                          sg13g2_nor2_2    ; x2 keeps the FB1 edge rate out of t_no
xdac2_idle      dac2_idle      FB2S           FB2C           VDD VSS                          sg13g2_nor2_2    ; matched to xdac1_idle
xdac_busy       dac_busy_early dac1_idle      dac2_idle      VDD VSS                          sg13g2_nand2_1   ; minimum size
xdac_busy_delay dac_busy_delayed dac_busy_early VDD VSS                                       sg13g2_buf_1     ; t_no before precharge
xdac_busy_hold  dac_busy_held  dac_busy_delayed VDD VSS                                       sg13g2_buf_1     ; t_no before precharge
xdac_busy_late  dac_busy       dac_busy_held  VDD VSS                                         sg13g2_buf_1     ; t_no before precharge
xdac_idle       dac_idle       dac_busy       VDD VSS                                         sg13g2_inv_1     ; minimum size
xprecharge_idle precharge_idle PRE            PREB           VDD VSS                          sg13g2_nor2b_1   ; slow rise adds t_no before feedback
xprecharge_busy precharge_busy precharge_idle VDD VSS                                         sg13g2_inv_1     ; minimum size

* comparator clock
xckc            CKC            CLK            VDD VSS                                         sg13g2_buf_4     ; 30 fF plus wire

* output flop
* DOUT leaves reset with the phases, so its first bit is the first fed back.
xdout           DOUT           dout_n         clock_n        Q              run      VDD VSS  sg13g2_dfrbp_1   ; one flop load on DOUT

* chopper phase
* The phase toggles on CLK falling, half a period after the last pulse, where
* X1 has settled most. CHOP low clears it and also holds both choppers
* straight through their gates. RST_N leaves it running, so the chopper can
* run while the DACs are parked. The flop has its own clock inverter, so
* that clock_n, which times PREB, keeps the load its handshake was timed on.
xchop_clock     chop_clock     CLK            VDD VSS                                         sg13g2_inv_1     ; one flop clock pin
xchop_phase     chop_phase     chop_phase_n   chop_clock     chop_phase_n   CHOP     VDD VSS  sg13g2_dfrbp_1   ; cleared while CHOP is low
xchop_n         chop_n         CHOP           VDD VSS                                         sg13g2_inv_1     ; static

* chopper switch drivers
* A sink switch turns on as its gate rises and a load switch as its gate
* falls. The straight gate of each pair comes from Q_N through a NOR, with an
* inverting driver for the sinks and a buffer for the loads. Q_N switches
* before Q, so the straight switch turns on early, and the NOR rises slowly,
* so it turns off late. Each pair then overlaps at mid-rail instead of
* leaving a gap, in which a sink or load drain would float.
xsink_straight  sink_straight_n chop_n        chop_phase_n   VDD VSS                          sg13g2_nor2_2    ; x2 drives an inv_8 input
xsink_crossed   sink_crossed_n CHOP           chop_phase     VDD VSS                          sg13g2_nand2_2   ; x2 drives an inv_8 input
xload_straight  load_straight_n chop_n        chop_phase_n   VDD VSS                          sg13g2_nor2_2    ; as xsink_straight, so both pairs switch together
xload_crossed   load_crossed_n CHOP           chop_phase     VDD VSS                          sg13g2_nand2_2   ; as xsink_crossed, so both pairs switch together
xchs            CHS            sink_straight_n VDD VSS                                        sg13g2_inv_8     ; 2 x 48 um NMOS plus wire, 0.19 ns edge at ss_hot
xchc            CHC            sink_crossed_n VDD VSS                                         sg13g2_inv_8     ; matched to xchs
xcls            CLS            load_straight_n VDD VSS                                        sg13g2_buf_8     ; 2 x 128 um PMOS plus wire, 0.33 ns edge at ss_hot
xclc            CLC            load_crossed_n VDD VSS                                         sg13g2_buf_8     ; matched to xcls

* wire loads
* Routed wire capacitance of each inner net, from the SPEF of the flow run
* (flow/run_flow.py) of these cells, rounded up to 0.5 fF. The nets that
* leave the block carry their 20 fF in seam.spice, DOUT here.
cclock_n           clock_n           VSS      2.5f
crun               run               VSS      2.5f
creset             reset             VSS      2f
cprecharge_n       precharge_n       VSS      0.5f
cprecharge         precharge         VSS      1f
cfeedback          feedback          VSS      2f
cq_n               q_n               VSS      0.5f
cqb_n              qb_n              VSS      0.5f
cselect_s          select_s          VSS      2f
cselect_c          select_c          VSS      3f
cstraight_n        straight_n        VSS      3f
ccrossed_n         crossed_n         VSS      5f
cdac1_idle         dac1_idle         VSS      0.5f
cdac2_idle         dac2_idle         VSS      1f
cdac_busy_early    dac_busy_early    VSS      1f
cdac_busy_delayed  dac_busy_delayed  VSS      1.5f
cdac_busy_held     dac_busy_held     VSS      1f
cdac_busy          dac_busy          VSS      2f
cdac_idle          dac_idle          VSS      0.5f
cprecharge_idle    precharge_idle    VSS      0.5f
cprecharge_busy    precharge_busy    VSS      1.5f
cdout_n            dout_n            VSS      0.5f
cchop_clock        chop_clock        VSS      0.5f
cchop_phase        chop_phase        VSS      1f
cchop_phase_n      chop_phase_n      VSS      2f
cchop_n            chop_n            VSS      1.5f
csink_straight_n   sink_straight_n   VSS      1f
csink_crossed_n    sink_crossed_n    VSS      1f
cload_straight_n   load_straight_n   VSS      0.5f
cload_crossed_n    load_crossed_n    VSS      1f
cdout              DOUT              VSS      20f

.ends phase_gates
