* seam.spice
* ----------------------------------------------------------------------------
* seam.spice    SEAM top level, leaves wired with wire loads
* ----------------------------------------------------------------------------

* The leaves are not included here: a deck takes them from signoff's netlist,
* or from circuits/leaves.spice when run by hand.

* ----------------------------------------------------------------------------
* Modulator with its three feedback loops open at port pairs
* ----------------------------------------------------------------------------

* RAO/VBP closes the bias reference loop, CMO1/CMG1 and CMO2/CMG2 the two
* CMFB loops, BOP/GP and BON/GN the integrator 1 boosters. O1P/O1N into X2P/X2N and O2P/O2N into COMPP/COMPN join the
* stages. The stability and integrator testbenches drive these pairs apart.
.subckt seam_open VDD VSS INP INN CLK RST_N VREFP VREFN DOUT CHOP
+ RAO VBP CMO1 CMG1 CMO2 CMG2 O1P O1N X2P X2N O2P O2N COMPP COMPN
+ BOP GP BON GN

xbias        VDD VSS VREFP VREFN RAO VBP VBN VSN1 VPL1 VCP1 VCM1 VCM2       bias
xcore        VDD VSS VREFP VREFN INP INN D1P D1N L1P L1N X2P X2N
+            PRE PREB FB1S FB1C FB2S FB2C VSN1 VPL1                          seam_core
xchop        VDD VSS INP INN D1P D1N Z1P Z1N L1P L1N CHS CHC CLS CLC         chopper
xint1        VDD VSS INP INN Z1P Z1N L1P L1N O1P O1N VBP VBN VCP1 VCM1
+            CMO1 CMG1 BOP GP BON GN                                         integrator1
xint2        VDD VSS X2P X2N O2P O2N VBP VBN VSN1 VPL1 VCP1 VCM2
+            CMO2 CMG2                                                       integrator2
xcomparator  VDD VSS COMPP COMPN CKC RST_N Q QB                              comparator
xphase       VDD VSS CLK RST_N CHOP Q QB PRE PREB FB1S FB1C FB2S FB2C CKC DOUT
+            CHS CHC CLS CLC                                                 phase_gates

* wire loads between blocks
cw1  INP   VSS 20f
cw2  INN   VSS 20f
cw3  Z1P   VSS 20f
cw4  Z1N   VSS 20f
cw5  X2P   VSS 20f
cw6  X2N   VSS 20f
cw7  COMPP VSS 20f
cw8  COMPN VSS 20f
cw9  Q     VSS 20f
cw10 QB    VSS 20f
cw11 PRE   VSS 20f
cw12 PREB  VSS 20f
cw13 FB1S  VSS 20f
cw14 FB1C  VSS 20f
cw15 FB2S  VSS 20f
cw16 FB2C  VSS 20f
cw17 CKC   VSS 20f
cw18 VBP   VSS 20f
cw19 VBN   VSS 20f
cw20 VSN1  VSS 20f
cw21 VPL1  VSS 20f
cw22 VCP1  VSS 20f
cw23 VCM1  VSS 20f
cw24 VCM2  VSS 20f
cw25 CMO1  VSS 20f
cw26 CMG1  VSS 20f
cw27 CMO2  VSS 20f
cw28 CMG2  VSS 20f
cw29 RAO   VSS 20f
cw30 O1P   VSS 20f
cw31 O1N   VSS 20f
cw32 O2P   VSS 20f
cw33 O2N   VSS 20f
cw34 D1P   VSS 20f
cw35 D1N   VSS 20f
cw36 L1P   VSS 20f
cw37 L1N   VSS 20f
cw38 CHS   VSS 20f
cw39 CHC   VSS 20f
cw40 CLS   VSS 20f
cw41 CLC   VSS 20f

.ends seam_open

* ----------------------------------------------------------------------------
* Modulator as delivered, every loop closed
* ----------------------------------------------------------------------------

.subckt seam VDD VSS INP INN CLK RST_N VREFP VREFN DOUT CHOP
xseam  VDD VSS INP INN CLK RST_N VREFP VREFN DOUT CHOP VBP VBP CMG1 CMG1 CMG2 CMG2
+      X2P X2N X2P X2N COMPP COMPN COMPP COMPN GP GP GN GN                   seam_open
.ends seam
