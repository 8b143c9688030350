* seam_core.spice
* ----------------------------------------------------------------------------
* seam_core.spice    exponential DACs and integrator 1 sources
* ----------------------------------------------------------------------------

.subckt seam_core VDD VSS VREFP VREFN X1P X1N D1P D1N L1P L1N X2P X2N
+ PRE PREB FB1S FB1C FB2S FB2C VSN1 VPL1

* ----------------------------------------------------------------------------
* DAC1, 100 uA peak, RC = T/10
* ----------------------------------------------------------------------------

* precharge
XCD1    T1    B1     cap_cmim      w=16.15u  l=16.15u                                                         ; 393 fF, one full-scale charge of 312.5 fC at 0.8 V
XMP1T   T1    PREB   VREFP  VDD    sg13_lv_pmos  w=4u    l=0.13u  ng=1   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   ; tau about 0.2 ns against a 15 ns phase
XMP1B   B1    PRE    VREFN  VSS    sg13_lv_nmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; tau about 0.2 ns against a 15 ns phase

* loop resistors
XRD1T   T1    TR1    VSS           rppd          w=1u    l=14.3u  b=0                                          ; 3.74 k sets RC, about 0.45 k left for switch and input
XRD1B   B1    BR1    VSS           rppd          w=1u    l=14.3u  b=0                                          ; matched to XRD1T

* output switches
XMS1TP  TR1   FB1S   X1P    VSS    sg13_lv_nmos  w=36u   l=0.13u  ng=18  as=7.44p  ad=6.84p  ps=47.44u  pd=42.84u  ; source at X, under 0.1 V of overdrive at ss_cold
XMS1BN  BR1   FB1S   X1N    VSS    sg13_lv_nmos  w=36u   l=0.13u  ng=18  as=7.44p  ad=6.84p  ps=47.44u  pd=42.84u  ; matched to XMS1TP
XMS1TN  TR1   FB1C   X1N    VSS    sg13_lv_nmos  w=36u   l=0.13u  ng=18  as=7.44p  ad=6.84p  ps=47.44u  pd=42.84u  ; matched to XMS1TP
XMS1BP  BR1   FB1C   X1P    VSS    sg13_lv_nmos  w=36u   l=0.13u  ng=18  as=7.44p  ad=6.84p  ps=47.44u  pd=42.84u  ; matched to XMS1TP

* ----------------------------------------------------------------------------
* DAC2, 40 uA peak, RC = T/10
* ----------------------------------------------------------------------------

* precharge
XCD2    T2    B2     cap_cmim      w=10.2u   l=10.2u                                                          ; 157 fF, 0.4 of the DAC1 charge
XMP2T   T2    PREB   VREFP  VDD    sg13_lv_pmos  w=2u    l=0.13u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; same tau as DAC1 on 0.4 of the charge
XMP2B   B2    PRE    VREFN  VSS    sg13_lv_nmos  w=1u    l=0.13u  ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; same tau as DAC1 on 0.4 of the charge

* loop resistors
XRD2T   T2    TR2    VSS           rppd          w=1u    l=36.6u  b=0                                          ; 9.5 k of the 19.9 k loop
XRD2B   B2    BR2    VSS           rppd          w=1u    l=36.6u  b=0                                          ; matched to XRD2T

* output switches
XMS2TP  TR2   FB2S   X2P    VSS    sg13_lv_nmos  w=12u   l=0.13u  ng=6   as=2.88p  ad=2.28p  ps=18.88u  pd=14.28u  ; DAC1 overdrive at 0.4 of its current
XMS2BN  BR2   FB2S   X2N    VSS    sg13_lv_nmos  w=12u   l=0.13u  ng=6   as=2.88p  ad=2.28p  ps=18.88u  pd=14.28u  ; matched to XMS2TP
XMS2TN  TR2   FB2C   X2N    VSS    sg13_lv_nmos  w=12u   l=0.13u  ng=6   as=2.88p  ad=2.28p  ps=18.88u  pd=14.28u  ; matched to XMS2TP
XMS2BP  BR2   FB2C   X2P    VSS    sg13_lv_nmos  w=12u   l=0.13u  ng=6   as=2.88p  ad=2.28p  ps=18.88u  pd=14.28u  ; matched to XMS2TP

* ----------------------------------------------------------------------------
* Integrator 1 sources, 0.12 V on each rppd pair
* ----------------------------------------------------------------------------

* sinks, twelve times the bias replica, drains to X1 through the chopper
XMN1P   D1P   VSN1   SN1P   VSS    sg13_lv_nmos  w=480u  l=5u     ng=120 as=92.4p  ad=91.2p  ps=534.2u  pd=525.6u  ; 2400 um2 for offset, V_dsat 0.17 V at ss_hot
XMN1N   D1N   VSN1   SN1N   VSS    sg13_lv_nmos  w=480u  l=5u     ng=120 as=92.4p  ad=91.2p  ps=534.2u  pd=525.6u  ; matched to XMN1P
XRN1PA  SN1P  VSS    VSS           rppd          w=6u    l=45.6u  b=0                                          ; two 2 k halves, 547 um2 for 0.05% a source
XRN1PB  SN1P  VSS    VSS           rppd          w=6u    l=45.6u  b=0                                          ; second half of XRN1PA
XRN1NA  SN1N  VSS    VSS           rppd          w=6u    l=45.6u  b=0                                          ; matched to XRN1PA
XRN1NB  SN1N  VSS    VSS           rppd          w=6u    l=45.6u  b=0                                          ; matched to XRN1PA

* loads, 100 uA, ten times the bias replica, 0.08 V on each rppd pair,
* drains to Z1 through the chopper
XMP1P   L1P   VPL1   SP1P   VDD    sg13_lv_pmos  w=960u  l=4u     ng=240 as=183.6p ad=182.4p ps=1060u   pd=1051u   ; V_dsat 0.17 V at ss_hot
XMP1N   L1N   VPL1   SP1N   VDD    sg13_lv_pmos  w=960u  l=4u     ng=240 as=183.6p ad=182.4p ps=1060u   pd=1051u   ; matched to XMP1P
XRP1PA  VDD   SP1P   VSS           rppd          w=6u    l=36.5u  b=0                                          ; two 1.6 k halves, 438 um2 for 0.06% a source
XRP1PB  VDD   SP1P   VSS           rppd          w=6u    l=36.5u  b=0                                          ; second half of XRP1PA
XRP1NA  VDD   SP1N   VSS           rppd          w=6u    l=36.5u  b=0                                          ; matched to XRP1PA
XRP1NB  VDD   SP1N   VSS           rppd          w=6u    l=36.5u  b=0                                          ; matched to XRP1PA

.ends seam_core
