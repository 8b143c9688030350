* bias.spice
* ----------------------------------------------------------------------------
* bias.spice    reference loop, self-biased core and mirrors
* ----------------------------------------------------------------------------

.subckt bias VDD VSS VREFP VREFN RAO VBP VBN VSN1 VPL1 VCP1 VCM1 VCM2

* ----------------------------------------------------------------------------
* Self-biased core, about 5 uA
* ----------------------------------------------------------------------------

XMK1   VNG  VNG  VSS  VSS  sg13_lv_nmos w=4u     l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMK2   VPG  VNG  SK   VSS  sg13_lv_nmos w=16u    l=2u    ng=8  as=3.64p ad=3.04p ps=23.64u pd=19.04u
XRK    SK   VSS  VSS  rppd w=0.5u l=23.0u b=0
XMK3   VNG  VPG  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMK4   VPG  VPG  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* start-up: SU stays high until VNG rises, and pulls VPG down meanwhile
XMU1   SU   VSS  VDD  VDD  sg13_lv_pmos w=0.5u   l=20u   ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2   SU   VNG  VSS  VSS  sg13_lv_nmos w=4u     l=0.5u  ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMU3   VPG  SU   VSS  VSS  sg13_lv_nmos w=1u     l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Reference amplifier
* ----------------------------------------------------------------------------

* followers shift VREFP and T from 0.9 V down to the pair's range
XMFP   VDD  VREFP FP  VSS  sg13_lv_nmos w=4u     l=1u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMFT   VDD  T    FT   VSS  sg13_lv_nmos w=4u     l=1u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMSP   FP   VNG  VSS  VSS  sg13_lv_nmos w=4u     l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMST   FT   VNG  VSS  VSS  sg13_lv_nmos w=4u     l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u

XMAT   AT   VNG  VSS  VSS  sg13_lv_nmos w=8u     l=2u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMA1   AD   FT   AT   VSS  sg13_lv_nmos w=4u     l=1u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMA2   RAO  FP   AT   VSS  sg13_lv_nmos w=4u     l=1u    ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMA3   AD   AD   VDD  VDD  sg13_lv_pmos w=4u     l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA4   RAO  AD   VDD  VDD  sg13_lv_pmos w=4u     l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Replica of the DAC1 loop, 10 uA
* ----------------------------------------------------------------------------

* VBP is the reference gate and every PMOS unit's gate, so the loop closes outside
XMREF  T    VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 80 k is ten times the DAC1 loop resistance
XRREF  T    VREFN VSS rppd w=0.5u l=155.4u b=0
* Miller capacitor with a nulling resistor above 1/gm of the reference device
XCC    VBP  CZ   cap_cmim w=44.7u l=44.7u
XRZ    CZ   T    VSS  rppd w=0.5u l=19.2u b=0

* ----------------------------------------------------------------------------
* Mirrors, 10 uA each
* ----------------------------------------------------------------------------

* NMOS unit gate
XMN0   VBN  VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN1   VBN  VBN  VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrator sink replica, one twelfth of 96u/2u on 1 k
XMS0   VSN1 VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS1   VSN1 VSN1 SS1  VSS  sg13_lv_nmos w=8u     l=2u    ng=4  as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRS1   SS1  VSS  VSS  rppd w=1u l=46.2u b=0

* integrator load replica, one tenth of 480u/4u on 1 k
XMP0   VPL1 VBN  VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1   VPL1 VPL1 SP1  VDD  sg13_lv_pmos w=48u    l=4u    ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XRP1   VDD  SP1  VSS  rppd w=1u l=38.5u b=0

* load cascode gate, 0.3 V below VDD plus one cascode V_gs
XMC0   VCP1 VBN  VSS  VSS  sg13_lv_nmos w=2u     l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC1   VCP1 VCP1 SC1  VDD  sg13_lv_pmos w=32u    l=1u    ng=8  as=7.28p ad=6.08p ps=43.64u pd=35.04u
XRC1   VDD  SC1  VSS  rppd w=0.5u l=58.1u b=0

* CMFB references, 10 uA on 20 k and 25 k, following VREFP - VREFN
XMR1   VCM1 VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRR1   VCM1 VSS  VSS  rppd w=0.5u l=38.65u b=0
XMR2   VCM2 VBP  VDD  VDD  sg13_lv_pmos w=8u     l=2u    ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRR2   VCM2 VSS  VSS  rppd w=0.5u l=48.4u b=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  VNG  VSS 5f
CW2  VPG  VSS 5f
CW3  SK   VSS 5f
CW4  SU   VSS 5f
CW5  FP   VSS 5f
CW6  FT   VSS 5f
CW7  AT   VSS 5f
CW8  AD   VSS 5f
CW9  T    VSS 5f
CW10 SS1  VSS 5f
CW11 SP1  VSS 5f
CW12 SC1  VSS 5f
CW13 CZ   VSS 5f

.ends bias
