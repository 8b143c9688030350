* integrator1.spice
* ----------------------------------------------------------------------------
* integrator1.spice    first current-mode integrator, sources excluded
* ----------------------------------------------------------------------------

.subckt integrator1 VDD VSS X1P X1N Z1P Z1N OUTP OUTN VBP VBN VCP1 VCM1
+ CMO1 CMG1

* ----------------------------------------------------------------------------
* Regulated input cascodes
* ----------------------------------------------------------------------------

* 5 uA booster, 16 k lifts X to about 0.36 V so the sink stays saturated
XMBP   GP   X1P  SBP  VSS  sg13_lv_nmos w=8u     l=1u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMBN   GN   X1N  SBN  VSS  sg13_lv_nmos w=8u     l=1u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRBP   SBP  VSS  VSS  rppd w=0.5u l=31.0u b=0
XRBN   SBN  VSS  VSS  rppd w=0.5u l=31.0u b=0
XMLBP  GP   VBP  VDD  VDD  sg13_lv_pmos w=4u     l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLBN  GN   VBP  VDD  VDD  sg13_lv_pmos w=4u     l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* carries 20 uA to 220 uA during a DAC1 pulse
XMCP   Y1P  GP   X1P  VSS  sg13_lv_nmos w=80u    l=0.5u  ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XMCN   Y1N  GN   X1N  VSS  sg13_lv_nmos w=80u    l=0.5u  ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u

* ----------------------------------------------------------------------------
* Load cascodes and CMFB sources
* ----------------------------------------------------------------------------

* twelve times the bias replica (32u/1u at 10 uA)
XMPCP  Y1P  VCP1 Z1P  VDD  sg13_lv_pmos w=384u   l=1u    ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u
XMPCN  Y1N  VCP1 Z1N  VDD  sg13_lv_pmos w=384u   l=1u    ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u

* 20 uA each, four times the replica below
XMQP   Z1P  CMG1 SQP  VDD  sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMQN   Z1N  CMG1 SQN  VDD  sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRQP   VDD  SQP  VSS  rppd w=1u l=9.49u b=0
XRQN   VDD  SQN  VSS  rppd w=1u l=9.49u b=0

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* 2.5 pF across the legs and 4.5 pF to VSS make 9.5 pF a leg differentially,
* and the large common-mode share sets the dominant CMFB pole
XC1A   Y1P  Y1N  cap_cmim w=28.8u l=28.8u
XC1B   Y1N  Y1P  cap_cmim w=28.8u l=28.8u
XCMP   Y1P  VSS  cap_cmim w=54.7u l=54.7u
XCMN   Y1N  VSS  cap_cmim w=54.7u l=54.7u

* ----------------------------------------------------------------------------
* Output transconductor, 72 uS a leg
* ----------------------------------------------------------------------------

XMTP   DTP  Y1P  STP  VSS  sg13_lv_nmos w=40u    l=0.5u  ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMTN   DTN  Y1N  STN  VSS  sg13_lv_nmos w=40u    l=0.5u  ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* 30 uA sinks, three bias units
XMSTP  STP  VBN  VSS  VSS  sg13_lv_nmos w=6u     l=2u    ng=3  as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMSTN  STN  VBN  VSS  VSS  sg13_lv_nmos w=6u     l=2u    ng=3  as=1.44p ad=1.44p ps=9.44u pd=9.44u

* 2 x 11.85 k with 2/gm gives 26.4 k, and the midpoint senses the Y1 common mode
XRTP   STP  M1   VSS  rppd w=0.5u l=22.8u b=0
XRTN   M1   STN  VSS  rppd w=0.5u l=22.8u b=0

* mirrors turn the drain currents into current into OUTP and OUTN
XMDP   DTP  DTP  VDD  VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMOP   OUTP DTP  VDD  VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMDN   DTN  DTN  VDD  VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMON   OUTN DTN  VDD  VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

XMCT   CT   VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wide pair and 2 k degeneration: the loop must absorb a 20% mirror error
XMCA   DA   M1   CA   CA   sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMCB   DB   VCM1 CB   CB   sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRCA   CT   CA   VSS  rppd w=0.5u l=3.6u b=0
XRCB   CT   CB   VSS  rppd w=0.5u l=3.6u b=0
XMDA   DA   DA   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDB   DB   DB   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica diode carries the mirrored 5 uA of the M side
XMR    CMO1 CMO1 SR   VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRR    VDD  SR   VSS  rppd w=0.5u l=19.2u b=0
XMM    CMO1 DA   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  GP   VSS 5f
CW2  GN   VSS 5f
CW3  SBP  VSS 5f
CW4  SBN  VSS 5f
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
