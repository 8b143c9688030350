* comparator.spice
* ----------------------------------------------------------------------------
* comparator.spice    preamplifier, regenerative latch and C2MOS output latches
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS INP INN CLK RST_N Q QB

* current-to-voltage loads
XRP       VDD            INP       VSS            rppd  w=1u          l=40u   b=0                                                      ; 10.3k typ, 9.5k to 11.5k over corners
XRN       VDD            INN       VSS            rppd  w=1u          l=40u   b=0                                                      ; matched to XRP

* regenerative latch
XMTAIL    tail           CLK       VSS            VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; fast start of evaluation
XMINP     side_p         INP       tail           VSS   sg13_lv_nmos  w=2u    l=0.26u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; small gate charge keeps kickback near 0.1 V
XMINN     side_n         INN       tail           VSS   sg13_lv_nmos  w=2u    l=0.26u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; matched to XMINP
XMCNP     latch_p        latch_n   side_p         VSS   sg13_lv_nmos  w=2u    l=0.26u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 0.52 um2 for offset, regenerates fast at ss_cold
XMCNN     latch_n        latch_p   side_n         VSS   sg13_lv_nmos  w=2u    l=0.26u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; matched to XMCNP
XMCPP     latch_p        latch_n   VDD            VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; restores the winning side
XMCPN     latch_n        latch_p   VDD            VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; matched to XMCPP

* precharge while CLK low
XMPLP     latch_p        CLK       VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; full reset in far less than T/2
XMPLN     latch_n        CLK       VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; full reset in far less than T/2
XMPSP     side_p         CLK       VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; clears charge of the last decision
XMPSN     side_n         CLK       VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; clears charge of the last decision

* decision inverters
* Keep every other load off latch_p and latch_n. A load whose state follows
* the last decision, such as a driver gate, gives a few tenths of a uA of
* memory. The outputs of these inverters are low after every precharge, so
* their load does not.
XMDPP     decide_p       latch_p   VDD            VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast rise of decide_p
XMDPN     decide_p       latch_p   VSS            VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; only clears decide_p
XMDNP     decide_n       latch_n   VDD            VDD   sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast rise of decide_n
XMDNN     decide_n       latch_n   VSS            VSS   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; only clears decide_n

* pull-up gates
XMGQP1    lift_q         decide_n  VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; only clears lift_q
XMGQP2    lift_q         RST_N     VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; holds lift_q high in reset
XMGQN1    lift_q         decide_n  lift_q_stack   VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast fall of lift_q
XMGQN2    lift_q_stack   RST_N     VSS            VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast fall of lift_q
XMGBP1    lift_qb        decide_p  VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; only clears lift_qb
XMGBP2    lift_qb        RST_N     VDD            VDD   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u  ; holds lift_qb high in reset
XMGBN1    lift_qb        decide_p  lift_qb_stack  VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast fall of lift_qb
XMGBN2    lift_qb_stack  RST_N     VSS            VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; fast fall of lift_qb

* output drivers
XMQU      Q              lift_q    VDD            VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 45 fF in about 0.2 ns at ss_cold
XMQD1     Q              RST_N     q_down         VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; matches the QB stack
XMQD2     q_down         decide_p  VSS            VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 45 fF in about 0.2 ns at ss_cold
XMBU      QB             lift_qb   VDD            VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 45 fF in about 0.2 ns at ss_cold
XMBD1     QB             RST_N     qb_down        VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; off in reset
XMBD2     qb_down        decide_n  VSS            VSS   sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; 45 fF in about 0.2 ns at ss_cold

* reset
* RST_N low blocks both pull-ups and the QB pull-down, so reset acts at once
* whatever the phase of CLK.
XMRQ      Q              rst       VSS            VSS   sg13_lv_nmos  w=1u    l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; overrides the keeper
XMRB      QB             RST_N     VDD            VDD   sg13_lv_pmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  ; overrides the keeper
XMRSTP    rst            RST_N     VDD            VDD   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; small inverter
XMRSTN    rst            RST_N     VSS            VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; small inverter

* clock inverter
XMCKP     clkb           CLK       VDD            VDD   sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  ; loaded by two keeper gates
XMCKN     clkb           CLK       VSS            VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; loaded by two keeper gates

* C2MOS keepers
* The keepers hold Q and QB while CLK is low, when the precharged latch turns
* every driver off. They are off while CLK is high, so a new decision never
* fights them.
XMKQP1    q_keep_up      QB        VDD            VDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, loses to reset
XMKQP2    Q              CLK       q_keep_up      VDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; clocked
XMKQN2    Q              clkb      q_keep_down    VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; clocked
XMKQN1    q_keep_down    QB        VSS            VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, loses to reset
XMKBP1    qb_keep_up     Q         VDD            VDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, loses to reset
XMKBP2    QB             CLK       qb_keep_up     VDD   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; clocked
XMKBN2    QB             clkb      qb_keep_down   VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; clocked
XMKBN1    qb_keep_down   Q         VSS            VSS   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, loses to reset

* wire loads
CTAIL     tail           VSS       5f
CSIDEP    side_p         VSS       5f
CSIDEN    side_n         VSS       5f
CLATCHP   latch_p        VSS       5f
CLATCHN   latch_n        VSS       5f
CDECIDEP  decide_p       VSS       5f
CDECIDEN  decide_n       VSS       5f
CLIFTQ    lift_q         VSS       5f
CLIFTQB   lift_qb        VSS       5f
CCLKB     clkb           VSS       5f
CRST      rst            VSS       5f

.ends comparator
