* integrator2.spice
* ----------------------------------------------------------------------------
* integrator2.spice    second current-mode integrator with its sources
* ----------------------------------------------------------------------------

.subckt integrator2 VDD VSS X2P X2N OUTP OUTN VBP VBN VSN1 VPL1 VCP1 VCM2
+ CMO2 CMG2

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

XMNP   X2P   VSN1  SNP   VSS   sg13_lv_nmos  w=480u  l=5u    ng=120 as=92.4p  ad=91.2p  ps=534.2u pd=525.6u  ; 120 uA, the integrator 1 sink on the same replica
XMNN   X2N   VSN1  SNN   VSS   sg13_lv_nmos  w=480u  l=5u    ng=120 as=92.4p  ad=91.2p  ps=534.2u pd=525.6u  ; matched to XMNP
XRNP   SNP   VSS   VSS         rppd          w=4u    l=15.2u b=0                                          ; 1 k, 0.12 V like the replica
XRNN   SNN   VSS   VSS         rppd          w=4u    l=15.2u b=0                                          ; matched to XRNP
XMPP   Z2P   VPL1  SPP   VDD   sg13_lv_pmos  w=672u  l=4u    ng=168 as=128.9p ad=127.7p ps=744.4u pd=735.8u  ; 70 uA, 120 uA less integrator 1's 30 uA and the CMFB's 20 uA
XMPN   Z2N   VPL1  SPN   VDD   sg13_lv_pmos  w=672u  l=4u    ng=168 as=128.9p ad=127.7p ps=744.4u pd=735.8u  ; matched to XMPP
XRPP   VDD   SPP   VSS         rppd          w=4u    l=17.3u b=0                                          ; 1.14 k, 0.08 V like the replica
XRPN   VDD   SPN   VSS         rppd          w=4u    l=17.3u b=0                                          ; matched to XRPP

* ----------------------------------------------------------------------------
* Regulated input cascodes
* ----------------------------------------------------------------------------

* Only the sign of Y2 reaches the comparator, so X2 needs no matching
* beyond keeping the cascodes saturated.
XMBP   GP    X2P   SBP   VSS   sg13_lv_nmos  w=8u    l=1u    ng=4   as=2.12p  ad=1.52p  ps=14.12u pd=9.52u   ; 5 uA booster
XMBN   GN    X2N   SBN   VSS   sg13_lv_nmos  w=8u    l=1u    ng=4   as=2.12p  ad=1.52p  ps=14.12u pd=9.52u   ; matched to XMBP
XRBP   SBP   VSS   VSS         rppd          w=0.5u  l=31.0u b=0                                          ; 16 k lifts X2 so the sink stays saturated
XRBN   SBN   VSS   VSS         rppd          w=0.5u  l=31.0u b=0                                          ; matched to XRBP
XMLBP  GP    VBP   VDD   VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; half a bias unit
XMLBN  GN    VBP   VDD   VDD   sg13_lv_pmos  w=4u    l=2u    ng=1   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; matched to XMLBP
XMCP   Y2P   GP    X2P   VSS   sg13_lv_nmos  w=80u   l=0.5u  ng=40  as=15.8p  ad=15.2p  ps=99.8u  pd=95.2u   ; 43 uA to 137 uA during a DAC2 pulse
XMCN   Y2N   GN    X2N   VSS   sg13_lv_nmos  w=80u   l=0.5u  ng=40  as=15.8p  ad=15.2p  ps=99.8u  pd=95.2u   ; matched to XMCP

* ----------------------------------------------------------------------------
* Load cascodes and CMFB sources
* ----------------------------------------------------------------------------

XMPCP  Y2P   VCP1  Z2P   VDD   sg13_lv_pmos  w=384u  l=1u    ng=96  as=74.16p ad=72.96p ps=429.1u pd=420.5u  ; half the integrator 1 width, Z2 one V_gs step above Z1
XMPCN  Y2N   VCP1  Z2N   VDD   sg13_lv_pmos  w=384u  l=1u    ng=96  as=74.16p ad=72.96p ps=429.1u pd=420.5u  ; matched to XMPCP
XMQP   Z2P   CMG2  SQP   VDD   sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; 20 uA, four times XMR
XMQN   Z2N   CMG2  SQN   VDD   sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; matched to XMQP
XRQP   VDD   SQP   VSS         rppd          w=1u    l=9.49u b=0                                          ; 2.5 k, 50 mV
XRQN   VDD   SQN   VSS         rppd          w=1u    l=9.49u b=0                                          ; matched to XRQP

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* The large common-mode share sets the dominant CMFB pole.
XC2    Y2P   Y2N               cap_cmim      w=25.7u l=25.7u                                             ; 1 pF across the legs
XCMP   Y2P   VSS               cap_cmim      w=54.7u l=54.7u                                             ; 4.5 pF, with XC2 6.5 pF a leg for the Y2 swing
XCMN   Y2N   VSS               cap_cmim      w=54.7u l=54.7u                                             ; matched to XCMP

* ----------------------------------------------------------------------------
* Output branch into the comparator
* ----------------------------------------------------------------------------

XMTP   OUTP  Y2P   STP   VSS   sg13_lv_nmos  w=40u   l=0.5u  ng=20  as=8.2p   ad=7.6p   ps=52.2u  pd=47.6u   ; drives the comparator's rppd loads
XMTN   OUTN  Y2N   STN   VSS   sg13_lv_nmos  w=40u   l=0.5u  ng=20  as=8.2p   ad=7.6p   ps=52.2u  pd=47.6u   ; matched to XMTP
XMSTP  STP   VBN   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; 20 uA, two bias units
XMSTN  STN   VBN   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; matched to XMSTP
XRTP   STP   M2    VSS         rppd          w=0.5u  l=19.2u b=0                                          ; 10 k degeneration
XRTN   M2    STN   VSS         rppd          w=0.5u  l=19.2u b=0                                          ; matched to XRTP, midpoint senses the Y2 common mode

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

XMCT   CT    VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one 10 uA bias unit
XMCA   DA    M2    CA    CA    sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; wide pair on M2
XMCB   DB    VCM2  CB    CB    sg13_lv_pmos  w=32u   l=1u    ng=8   as=7.28p  ad=6.08p  ps=43.64u pd=35.04u  ; matched to XMCA
XRCA   CT    CA    VSS         rppd          w=0.5u  l=3.6u  b=0                                          ; 2 k degeneration
XRCB   CT    CB    VSS         rppd          w=0.5u  l=3.6u  b=0                                          ; matched to XRCA
XMDA   DA    DA    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; diode, mirrored to XMM
XMDB   DB    DB    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; balances XMDA
XMR    CMO2  CMO2  SR    VDD   sg13_lv_pmos  w=8u    l=1u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; replica diode, a quarter of XMQP
XRR    VDD   SR    VSS         rppd          w=0.5u  l=19.2u b=0                                          ; 10 k, four times XRQP
XMM    CMO2  DA    VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; folds the M side's 5 uA into XMR

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  GP   VSS 5f
CW2  GN   VSS 5f
CW3  SBP  VSS 5f
CW4  SBN  VSS 5f
CW5  Y2P  VSS 5f
CW6  Y2N  VSS 5f
CW7  STP  VSS 5f
CW8  STN  VSS 5f
CW9  M2   VSS 5f
CW10 Z2P  VSS 5f
CW11 Z2N  VSS 5f
CW12 CT   VSS 5f
CW13 CA   VSS 5f
CW14 CB   VSS 5f
CW15 DA   VSS 5f
CW23 DB   VSS 5f
CW16 SR   VSS 5f
CW17 SQP  VSS 5f
CW18 SQN  VSS 5f
CW19 SNP  VSS 5f
CW20 SNN  VSS 5f
CW21 SPP  VSS 5f
CW22 SPN  VSS 5f

.ends integrator2
