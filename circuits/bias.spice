* bias.spice
* ----------------------------------------------------------------------------
* bias.spice    reference loop, self-biased core and mirrors
* ----------------------------------------------------------------------------

.subckt bias VDD VSS VREFP VREFN RAO VBP VBN VSN1 VPL1 VCP1 VCM1 VCM2

* ----------------------------------------------------------------------------
* Self-biased core, 5 uA to 11 uA over the corners
* ----------------------------------------------------------------------------

XMK1   VNG   VNG   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; diode of the beta multiplier
XMK2   VPG   VNG   SK    VSS   sg13_lv_nmos  w=16u   l=2u    ng=8   as=3.64p  ad=3.04p  ps=23.64u pd=19.04u  ; four times XMK1, sets the loop gain
XRK    SK    VSS   VSS         rppd          w=0.5u  l=23.0u b=0                                          ; 12 k sets about 7.5 uA at tt
XMK3   VNG   VPG   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one-to-one mirror
XMK4   VPG   VPG   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; matched to XMK3

* start-up: SU stays high until VNG rises, and pulls VPG down meanwhile
XMU1   SU    VSS   VDD   VDD   sg13_lv_pmos  w=0.5u  l=20u   ng=1   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   ; weak pull-up, tens of nA
XMU2   SU    VNG   VSS   VSS   sg13_lv_nmos  w=4u    l=0.5u  ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; overpowers XMU1 once the core runs
XMU3   VPG   SU    VSS   VSS   sg13_lv_nmos  w=1u    l=0.5u  ng=1   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; injector into the dead core

* ----------------------------------------------------------------------------
* Reference amplifier
* ----------------------------------------------------------------------------

* The divider puts 0.65 of VREFP - VREFN on the replica below, so its PMOS
* keeps 0.46 V of V_ds at 1.08 V and matches the unit mirrors. A tap of 0.6
* left the pair's tail in triode at ss_hot, and 0.7 lost the ss_cold
* operating point.
XRDA   VREFP VTAP  VSS         rppd          w=0.5u  l=136u   b=0                                          ; 70 k, 4 uA from VREFP
XRDB   VTAP  VREFN VSS         rppd          w=0.5u  l=252.6u b=0                                         ; 130 k, VTAP at 0.62 V

XMAT   AT    VNG   VSS   VSS   sg13_lv_nmos  w=8u    l=2u    ng=4   as=2.12p  ad=1.52p  ps=14.12u pd=9.52u   ; tail, twice the core current
XMA1   AD    T     AT    VSS   sg13_lv_nmos  w=4u    l=1u    ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; pair at 0.62 V input
XMA2   RAO   VTAP  AT    VSS   sg13_lv_nmos  w=4u    l=1u    ng=2   as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u   ; matched to XMA1
XMA3   AD    AD    VDD   VDD   sg13_lv_pmos  w=4u    l=1u    ng=1   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; mirror load
XMA4   RAO   AD    VDD   VDD   sg13_lv_pmos  w=4u    l=1u    ng=1   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   ; matched to XMA3

* ----------------------------------------------------------------------------
* Replica of the DAC1 loop, 10 uA
* ----------------------------------------------------------------------------

* VBP is the reference gate and every PMOS unit's gate, so the loop closes outside.
XMREF  T     VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; the 10 uA unit
XRREF  T     VREFN VSS         rppd          w=0.5u  l=101u   b=0                                          ; 52 k, 0.65 of ten times the DAC1 loop
XCC    VBP   CZ                cap_cmim      w=60u   l=60u                                               ; 5.4 pF Miller capacitor
XRZ    CZ    T     VSS         rppd          w=0.5u  l=35u   b=0                                          ; 18 k nulling resistor, well above 1/gm of XMREF

* ----------------------------------------------------------------------------
* Mirrors, 10 uA each
* ----------------------------------------------------------------------------

* NMOS unit gate
XMN0   VBN   VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one unit
XMN1   VBN   VBN   VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; NMOS unit diode

* integrator sink replica, one twelfth of 480u/5u on 1 k
XMS0   VSN1  VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one unit
XMS1   VSN1  VSN1  SS1   VSS   sg13_lv_nmos  w=40u   l=5u    ng=10  as=8.8p   ad=7.6p   ps=52.4u  pd=43.8u   ; sink density, V_dsat read by the testbenches
XRS1   SS1   VSS   VSS         rppd          w=1u    l=46.2u b=0                                          ; 12 k, 0.12 V like the sinks

* integrator load replica, one tenth of 960u/4u on 0.8 k
XMP0   VPL1  VBN   VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; one unit
XMP1   VPL1  VPL1  SP1   VDD   sg13_lv_pmos  w=96u   l=4u    ng=24  as=19.44p ad=18.24p ps=113.7u pd=105.1u  ; load density, V_dsat read by the testbenches
XRP1   VDD   SP1   VSS         rppd          w=1u    l=30.8u b=0                                          ; 8 k, 0.08 V like the loads

* load cascode gate, 0.27 V below VDD plus one cascode V_gs
XMC0   VCP1  VBN   VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; one unit
XMC1   VCP1  VCP1  SC1   VDD   sg13_lv_pmos  w=64u   l=1u    ng=16  as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; one twelfth of the 768u/1u cascodes
XRC1   VDD   SC1   VSS         rppd          w=0.5u  l=53u   b=0                                          ; 27 k shares the PMOS side at ss_hot

* integrator 1 CMFB reference: Y1 rests at 10 uA into 51 k, VCM1 one
* transconductor V_gs lower
XMR1   YT1   VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one unit
XRR1   YT1   VSS   VSS         rppd          w=0.5u  l=100u  b=0                                          ; 51 k, Y1 at 0.52 V
XMRF   VDD   YT1   VCM1  VSS   sg13_lv_nmos  w=14u   l=0.5u  ng=7   as=3.04p  ad=3.04p  ps=19.04u pd=19.04u  ; transconductor density and finger width at 10 uA
XMRS   VCM1  VBN   VSS   VSS   sg13_lv_nmos  w=2u    l=2u    ng=1   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; one unit

* integrator 2 CMFB reference, 10 uA on 25 k
XMR2   VCM2  VBP   VDD   VDD   sg13_lv_pmos  w=8u    l=2u    ng=2   as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   ; one unit
XRR2   VCM2  VSS   VSS         rppd          w=0.5u  l=48.4u b=0                                          ; 25 k, follows VREFP - VREFN

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  VNG  VSS 5f
CW2  VPG  VSS 5f
CW3  SK   VSS 5f
CW4  SU   VSS 5f
CW5  VTAP VSS 5f
CW6  YT1  VSS 5f
CW7  AT   VSS 5f
CW8  AD   VSS 5f
CW9  T    VSS 5f
CW10 SS1  VSS 5f
CW11 SP1  VSS 5f
CW12 SC1  VSS 5f
CW13 CZ   VSS 5f

.ends bias
