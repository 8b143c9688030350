* seam_core.spice
* ----------------------------------------------------------------------------
* seam_core.spice    exponential DACs and integrator 1 sources
* ----------------------------------------------------------------------------

.subckt seam_core VDD VSS VREFP VREFN X1P X1N Z1P Z1N X2P X2N
+ PRE PREB FB1S FB1C FB2S FB2C VSN1 VPL1

* ----------------------------------------------------------------------------
* DAC1, 100 uA peak, RC = T/10
* ----------------------------------------------------------------------------

* 393 fF holds one full-scale charge, 312.5 fC at 0.8 V
XCD1   T1   B1          cap_cmim w=16.15u l=16.15u

* precharge, tau about 0.2 ns against a 15 ns phase
XMP1T  T1   PREB VREFP VDD  sg13_lv_pmos w=4u     l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1B  B1   PRE  VREFN VSS  sg13_lv_nmos w=2u     l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rppd sets RC, so 3.74 k each leaves about 0.45 k for switches and inputs
XRD1T  T1   TR1  VSS    rppd w=1u l=14.3u b=0
XRD1B  B1   BR1  VSS    rppd w=1u l=14.3u b=0

* output switches, 36 um because the one on the top plate has its source at X
* and under 0.1 V of overdrive at ss_cold
XMS1TP TR1  FB1S X1P VSS  sg13_lv_nmos w=36u    l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u
XMS1BN BR1  FB1S X1N VSS  sg13_lv_nmos w=36u    l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u
XMS1TN TR1  FB1C X1N VSS  sg13_lv_nmos w=36u    l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u
XMS1BP BR1  FB1C X1P VSS  sg13_lv_nmos w=36u    l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u

* ----------------------------------------------------------------------------
* DAC2, 40 uA peak, RC = T/10
* ----------------------------------------------------------------------------

* 157 fF is 0.4 of the DAC1 charge
XCD2   T2   B2          cap_cmim w=10.2u l=10.2u

XMP2T  T2   PREB VREFP VDD  sg13_lv_pmos w=2u     l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2B  B2   PRE  VREFN VSS  sg13_lv_nmos w=1u     l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 9.5 k each of the 19.9 k loop
XRD2T  T2   TR2  VSS    rppd w=1u l=36.6u b=0
XRD2B  B2   BR2  VSS    rppd w=1u l=36.6u b=0

* output switches, 12 um for the same overdrive at ss_cold
XMS2TP TR2  FB2S X2P VSS  sg13_lv_nmos w=12u    l=0.13u ng=6  as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMS2BN BR2  FB2S X2N VSS  sg13_lv_nmos w=12u    l=0.13u ng=6  as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMS2TN TR2  FB2C X2N VSS  sg13_lv_nmos w=12u    l=0.13u ng=6  as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMS2BP BR2  FB2C X2P VSS  sg13_lv_nmos w=12u    l=0.13u ng=6  as=2.88p ad=2.28p ps=18.88u pd=14.28u

* ----------------------------------------------------------------------------
* Integrator 1 sources, 0.1 V to 0.12 V on each rppd
* ----------------------------------------------------------------------------

* sinks, 12 times the bias replica (8u/2u on 12 k)
XMN1P  X1P  VSN1 SN1P VSS   sg13_lv_nmos w=96u    l=2u    ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XMN1N  X1N  VSN1 SN1N VSS   sg13_lv_nmos w=96u    l=2u    ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XRN1P  SN1P VSS  VSS    rppd w=4u l=15.2u b=0
XRN1N  SN1N VSS  VSS    rppd w=4u l=15.2u b=0

* fixed loads, 100 uA, ten times the bias replica (48u/4u on 10 k)
XMP1P  Z1P  VPL1 SP1P VDD   sg13_lv_pmos w=480u   l=4u    ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u
XMP1N  Z1N  VPL1 SP1N VDD   sg13_lv_pmos w=480u   l=4u    ng=120 as=92.4p ad=91.2p ps=534.2u pd=525.6u
XRP1P  VDD  SP1P VSS    rppd w=4u l=15.2u b=0
XRP1N  VDD  SP1N VSS    rppd w=4u l=15.2u b=0

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  T1   VSS 5f
CW2  B1   VSS 5f
CW3  TR1  VSS 5f
CW4  BR1  VSS 5f
CW5  T2   VSS 5f
CW6  B2   VSS 5f
CW7  TR2  VSS 5f
CW8  BR2  VSS 5f
CW9  SN1P VSS 5f
CW10 SN1N VSS 5f
CW11 SP1P VSS 5f
CW12 SP1N VSS 5f

.ends seam_core
