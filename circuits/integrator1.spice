* integrator1.spice
* ----------------------------------------------------------------------------
* integrator1.spice    first current-mode integrator, sources excluded
* ----------------------------------------------------------------------------

.subckt integrator1 VDD VSS X1P X1N Z1P Z1N L1P L1N OUTP OUTN VBP VBN VCP1 VCM1
+ CMO1 CMG1 BOP GP BON GN

* ----------------------------------------------------------------------------
* X reference and booster source node
* ----------------------------------------------------------------------------

* The replica follows XT onto VSB, the boosters' shared source, so each
* booster holds its X one booster V_gs above VSB, at XT, whatever the MOS
* corner. The tail carries the replica's 10 uA and both boosters' 20 uA.
XMXT   XT    VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one 10 uA bias unit
XRXT   XT    VSS   VSS         rppd          w=0.5u  l=63.5u b=0                                          ; 33 k, XT at 0.33 V tracking VREFP - VREFN
XCXT   XT    VSS               cap_cmim      w=20u   l=20u                                               ; 0.6 pF, quiet reference
XMBR   VDD   XT    VSB   VSS   sg13_lv_nmos  w=240u  l=5u    ng=60  as=46.8p  ad=45.6p  ps=271.4u pd=262.8u  ; booster density at 10 uA
XMTU   TD    VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one 10 uA bias unit
XMTD   TD    TD    VSS   VSS   sg13_lv_nmos  w=20u   l=2u    ng=4   as=5.3p   ad=3.8p   ps=32.12u pd=21.52u  ; wide diode, tail V_dsat 0.1 V at ss_cold
XMTL   VSB   TD    VSS   VSS   sg13_lv_nmos  w=60u   l=2u    ng=12  as=12.9p  ad=11.4p  ps=75.16u pd=64.56u  ; 30 uA tail, three times XMTD
XCSB   VSB   VSS               cap_cmim      w=50u   l=50u                                               ; 3.75 pF, VSB still for booster steps

* ----------------------------------------------------------------------------
* Regulated input cascodes
* ----------------------------------------------------------------------------

XMLBP  BOP   VBP   VDD   VDD   sg13_lv_pmos  w=24u   l=6u    ng=4   as=6.36p  ad=4.56p  ps=38.12u pd=25.52u  ; 144 um2, 0.05 mV of X mismatch
XMLBN  BON   VBP   VDD   VDD   sg13_lv_pmos  w=24u   l=6u    ng=4   as=6.36p  ad=4.56p  ps=38.12u pd=25.52u  ; matched to XMLBP
XMBP   BOP   X1P   VSB   VSS   sg13_lv_nmos  w=240u  l=5u    ng=60  as=46.8p  ad=45.6p  ps=271.4u pd=262.8u  ; 1200 um2, sets X1P - X1N to 0.16 mV sigma
XMBN   BON   X1N   VSB   VSS   sg13_lv_nmos  w=240u  l=5u    ng=60  as=46.8p  ad=45.6p  ps=271.4u pd=262.8u  ; matched to XMBP
XCGG   GP    GN                cap_cmim      w=45u   l=45u                                               ; 3 pF, holds the gates like a shared gate
XCXX   X1P   X1N               cap_cmim      w=90u   l=90u                                               ; 12.2 pF, holds the charge of a DAC1 pulse, rppd share 85% at ff_hot
XMCP   Y1P   GP    X1P   VSS   sg13_lv_nmos  w=480u  l=1u    ng=120 as=92.4p  ad=91.2p  ps=534.2u pd=525.6u  ; near weak inversion, V_dsat 0.14 V at ss_hot
XMCN   Y1N   GN    X1N   VSS   sg13_lv_nmos  w=480u  l=1u    ng=120 as=92.4p  ad=91.2p  ps=534.2u pd=525.6u  ; matched to XMCP

* ----------------------------------------------------------------------------
* Load cascodes and CMFB sources
* ----------------------------------------------------------------------------

* The CMFB sources join the core's loads on L1, ahead of the chopper.
XMPCP  Y1P   VCP1  Z1P   VDD   sg13_lv_pmos  w=768u  l=1u    ng=192 as=147.1p ad=145.9p ps=849.6u pd=841.0u  ; twelve times the bias replica, V_dsat 0.16 V at ss_hot
XMPCN  Y1N   VCP1  Z1N   VDD   sg13_lv_pmos  w=768u  l=1u    ng=192 as=147.1p ad=145.9p ps=849.6u pd=841.0u  ; matched to XMPCP
XMQP   L1P   CMG1  SQP   VDD   sg13_lv_pmos  w=80u   l=2u    ng=20  as=16.4p  ad=15.2p  ps=96.2u  pd=87.6u   ; 20 uA, 160 um2 for offset
XMQN   L1N   CMG1  SQN   VDD   sg13_lv_pmos  w=80u   l=2u    ng=20  as=16.4p  ad=15.2p  ps=96.2u  pd=87.6u   ; matched to XMQP
XRQP   VDD   SQP   VSS         rppd          w=2.3u  l=21.8u b=0                                          ; 50 mV, 50 um2 for offset
XRQN   VDD   SQN   VSS         rppd          w=2.3u  l=21.8u b=0                                          ; matched to XRQP

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* The large common-mode share sets the dominant CMFB pole.
XC1A   Y1P   Y1N               cap_cmim      w=40.7u l=40.7u                                             ; 2.5 pF across the legs
XC1B   Y1N   Y1P               cap_cmim      w=40.7u l=40.7u                                             ; with XC1A, 19 pF a leg with XCMP
XCMP   Y1P   VSS               cap_cmim      w=77.4u l=77.4u                                             ; 9 pF, Y1 within +-50 mV a leg
XCMN   Y1N   VSS               cap_cmim      w=77.4u l=77.4u                                             ; matched to XCMP

* ----------------------------------------------------------------------------
* Output transconductor, 144 uS a leg
* ----------------------------------------------------------------------------

XMTP   DTP   Y1P   STP   VSS   sg13_lv_nmos  w=40u   l=0.5u  ng=20  as=8.2p   ad=7.6p   ps=52.2u  pd=47.6u   ; 1/gm is 1.2 k of the 6.9 k a leg
XMTN   DTN   Y1N   STN   VSS   sg13_lv_nmos  w=40u   l=0.5u  ng=20  as=8.2p   ad=7.6p   ps=52.2u  pd=47.6u   ; matched to XMTP
XMSTP  STP   VBN   VSS   VSS   sg13_lv_nmos  w=6u    l=2u    ng=3   as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u   ; 30 uA, three bias units
XMSTN  STN   VBN   VSS   VSS   sg13_lv_nmos  w=6u    l=2u    ng=3   as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u   ; matched to XMSTP
XRTP   STP   M1    VSS         rppd          w=0.5u  l=10.9u b=0                                          ; 5.7 k, C1/(4 T) with 1/gm
XRTN   M1    STN   VSS         rppd          w=0.5u  l=10.9u b=0                                          ; matched to XRTP, midpoint senses the Y1 common mode

* mirrors turn the drain currents into current into OUTP and OUTN
XMDP   DTP   DTP   VDD   VDD   sg13_lv_pmos  w=8u    l=1u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; 30 uA at 0.35 V V_gs
XMOP   OUTP  DTP   VDD   VDD   sg13_lv_pmos  w=8u    l=1u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; matched to XMDP
XMDN   DTN   DTN   VDD   VDD   sg13_lv_pmos  w=8u    l=1u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; matched to XMDP
XMON   OUTN  DTN   VDD   VDD   sg13_lv_pmos  w=8u    l=1u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; matched to XMDP

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* The pair's 6 k degeneration lets the loop absorb a 20% mirror error, and
* its lower gain leaves phase for the larger CMFB sources.
XMCT   CT    VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one 10 uA bias unit
XMCA   DA    M1    CA    CA    sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; wide pair, low offset on M1
XMCB   DB    VCM1  CB    CB    sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; matched to XMCA
XRCA   CT    CA    VSS         rppd          w=0.5u  l=12u   b=0                                          ; 6.2 k degeneration
XRCB   CT    CB    VSS         rppd          w=0.5u  l=12u   b=0                                          ; matched to XRCA
XMDA   DA    DA    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; diode, mirrored to XMM
XMDB   DB    DB    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; balances XMDA
XMR    CMO1  CMO1  SR    VDD   sg13_lv_pmos  w=20u   l=2u    ng=5   as=4.24p  ad=4.56p  ps=26.12u pd=26.28u  ; replica diode, a quarter of XMQP
XRR    VDD   SR    VSS         rppd          w=0.5u  l=19.2u b=0                                          ; 10 k, four times XRQP
XMM    CMO1  DA    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; folds the M side's 5 uA into XMR

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  GP   VSS 5f
CW2  GN   VSS 5f
CW3  BOP  VSS 5f
CW4  BON  VSS 5f
CW20 XT   VSS 5f
CW21 TD   VSS 5f
CW23 VSB  VSS 5f
CW5  Y1P  VSS 5f
CW6  Y1N  VSS 5f
CW7  STP  VSS 5f
CW8  STN  VSS 5f
CW9  M1   VSS 5f
CW10 DTP  VSS 5f
CW11 DTN  VSS 5f
CW12 CT   VSS 5f
CW13 CA   VSS 5f
CW14 CB   VSS 5f
CW15 DA   VSS 5f
CW19 DB   VSS 5f
CW16 SR   VSS 5f
CW17 SQP  VSS 5f
CW18 SQN  VSS 5f

.ends integrator1
