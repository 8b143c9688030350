* integrator2.spice
* ----------------------------------------------------------------------------
* integrator2.spice    second current-mode integrator with its sources
* ----------------------------------------------------------------------------

.subckt integrator2 VDD VSS X2P X2N OUTP OUTN VBP VBN VSN1 VPL1 VCP1 VCM2
+ CMO2 CMG2

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* 120 uA sinks, same replica as integrator 1
XMNP   X2P  VSN1 SNP  VSS  sg13_lv_nmos w=96u    l=2u    ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XMNN   X2N  VSN1 SNN  VSS  sg13_lv_nmos w=96u    l=2u    ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XRNP   SNP  VSS  VSS  rppd w=4u l=15.2u b=0
XRNN   SNN  VSS  VSS  rppd w=4u l=15.2u b=0

* 70 uA loads: 120 uA less the 30 uA from integrator 1 and the 20 uA CMFB share
XMPP   Z2P  VPL1 SPP  VDD  sg13_lv_pmos w=336u   l=4u    ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u
XMPN   Z2N  VPL1 SPN  VDD  sg13_lv_pmos w=336u   l=4u    ng=84 as=65.04p ad=63.84p ps=376.5u pd=367.9u
XRPP   VDD  SPP  VSS  rppd w=4u l=21.7u b=0
XRPN   VDD  SPN  VSS  rppd w=4u l=21.7u b=0

* ----------------------------------------------------------------------------
* Regulated input cascodes
* ----------------------------------------------------------------------------

XMBP   GP   X2P  SBP  VSS  sg13_lv_nmos w=8u     l=1u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMBN   GN   X2N  SBN  VSS  sg13_lv_nmos w=8u     l=1u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRBP   SBP  VSS  VSS  rppd w=0.5u l=31.0u b=0
XRBN   SBN  VSS  VSS  rppd w=0.5u l=31.0u b=0
XMLBP  GP   VBP  VDD  VDD  sg13_lv_pmos w=4u     l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLBN  GN   VBP  VDD  VDD  sg13_lv_pmos w=4u     l=2u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* carries 43 uA to 137 uA during a DAC2 pulse
XMCP   Y2P  GP   X2P  VSS  sg13_lv_nmos w=80u    l=0.5u  ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XMCN   Y2N  GN   X2N  VSS  sg13_lv_nmos w=80u    l=0.5u  ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u

* ----------------------------------------------------------------------------
* Load cascodes and CMFB sources
* ----------------------------------------------------------------------------

XMPCP  Y2P  VCP1 Z2P  VDD  sg13_lv_pmos w=384u   l=1u    ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u
XMPCN  Y2N  VCP1 Z2N  VDD  sg13_lv_pmos w=384u   l=1u    ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u

XMQP   Z2P  CMG2 SQP  VDD  sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMQN   Z2N  CMG2 SQN  VDD  sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRQP   VDD  SQP  VSS  rppd w=1u l=9.49u b=0
XRQN   VDD  SQN  VSS  rppd w=1u l=9.49u b=0

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

* only the sign reaches the comparator, so 6.5 pF a leg is a swing choice,
* mostly to VSS for the CMFB pole
XC2    Y2P  Y2N  cap_cmim w=25.7u l=25.7u
XCMP   Y2P  VSS  cap_cmim w=54.7u l=54.7u
XCMN   Y2N  VSS  cap_cmim w=54.7u l=54.7u

* ----------------------------------------------------------------------------
* Output branch into the comparator
* ----------------------------------------------------------------------------

XMTP   OUTP Y2P  STP  VSS  sg13_lv_nmos w=40u    l=0.5u  ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMTN   OUTN Y2N  STN  VSS  sg13_lv_nmos w=40u    l=0.5u  ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* 20 uA sinks, two bias units
XMSTP  STP  VBN  VSS  VSS  sg13_lv_nmos w=4u     l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMSTN  STN  VBN  VSS  VSS  sg13_lv_nmos w=4u     l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u

* midpoint senses the Y2 common mode
XRTP   STP  M2   VSS  rppd w=0.5u l=19.2u b=0
XRTN   M2   STN  VSS  rppd w=0.5u l=19.2u b=0

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

XMCT   CT   VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

XMCA   DA   M2   CA   CA   sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMCB   DB   VCM2 CB   CB   sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRCA   CT   CA   VSS  rppd w=0.5u l=3.6u b=0
XRCB   CT   CB   VSS  rppd w=0.5u l=3.6u b=0
XMDA   DA   DA   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDB   DB   DB   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMR    CMO2 CMO2 SR   VDD  sg13_lv_pmos w=8u     l=1u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRR    VDD  SR   VSS  rppd w=0.5u l=19.2u b=0
XMM    CMO2 DA   VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
