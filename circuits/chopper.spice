* chopper.spice
* ----------------------------------------------------------------------------
* chopper.spice    integrator 1 source chopper, sinks and loads
* ----------------------------------------------------------------------------

.subckt chopper VDD VSS X1P X1N D1P D1N Z1P Z1N L1P L1N CHS CHC CLS CLC

* ----------------------------------------------------------------------------
* Sink drains to X1
* ----------------------------------------------------------------------------

* Each sink drain node flips between X1P and X1N, so the switch drains face
* it and its capacitance stays that of the sink and two drains.
XMSSP  D1P   CHS   X1P   VSS   sg13_lv_nmos  w=48u   l=0.13u ng=12  as=10.32p ad=9.12p  ps=61.16u pd=52.56u  ; 30 ohm at ss_hot, 4 mV of the sink's headroom
XMSCP  D1P   CHC   X1N   VSS   sg13_lv_nmos  w=48u   l=0.13u ng=12  as=10.32p ad=9.12p  ps=61.16u pd=52.56u  ; matched to XMSSP
XMSSN  D1N   CHS   X1N   VSS   sg13_lv_nmos  w=48u   l=0.13u ng=12  as=10.32p ad=9.12p  ps=61.16u pd=52.56u  ; matched to XMSSP
XMSCN  D1N   CHC   X1P   VSS   sg13_lv_nmos  w=48u   l=0.13u ng=12  as=10.32p ad=9.12p  ps=61.16u pd=52.56u  ; matched to XMSSP

* ----------------------------------------------------------------------------
* Load and CMFB source drains to Z1
* ----------------------------------------------------------------------------

XMLSP  L1P   CLS   Z1P   VDD   sg13_lv_pmos  w=128u  l=0.13u ng=32  as=25.52p ad=24.32p ps=148.8u pd=140.2u  ; 35 ohm at ss_hot, 4 mV of the load's headroom
XMLCP  L1P   CLC   Z1N   VDD   sg13_lv_pmos  w=128u  l=0.13u ng=32  as=25.52p ad=24.32p ps=148.8u pd=140.2u  ; matched to XMLSP
XMLSN  L1N   CLS   Z1N   VDD   sg13_lv_pmos  w=128u  l=0.13u ng=32  as=25.52p ad=24.32p ps=148.8u pd=140.2u  ; matched to XMLSP
XMLCN  L1N   CLC   Z1P   VDD   sg13_lv_pmos  w=128u  l=0.13u ng=32  as=25.52p ad=24.32p ps=148.8u pd=140.2u  ; matched to XMLSP

.ends chopper
