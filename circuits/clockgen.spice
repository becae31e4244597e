.subckt clockgen VDD VSS CLK TEST P1 P1B P1A P1AB P2 P2B P2D P2DB P1S P1SB P1T P1U P1UB P1EB

* CLOCK INPUT
XMCKN CKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCKP CKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* P1 START
* NOR of the inverted clock and a late copy of P2D, so P1A waits until P2D is fully low.
* The copy falls through a long NMOS a few nanoseconds after P2DB rises.
XMXN P2DL P2DB VSS VSS sg13_lv_nmos w=0.3u l=8u $ slow fall sets the non-overlap
XCX P2DL VSS cap_cmim w=2.5u l=2.5u $ 10 fF
XMXP P2DL P2DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAA START1 P2DL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAB START1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMAC STACK1 P2DL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMAD START1 CKB STACK1 VDD sg13_lv_pmos w=1.2u l=0.13u
* P1EB, the complement of P1A one gate early, also opens the summer's PMOS switches
XMABN P1EB START1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMABP P1EB START1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMAAN P1A P1EB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 20 fF phase line
XMAAP P1A P1EB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMACN P1AB P1A VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ comparator clock, 60 fF
XMACP P1AB P1A VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* SUMMER INPUT PHASE
* Taken from P1EB, one gate ahead of P1AB, so the summer input opens before the comparator fires
XMUA P1U TEST VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMUB P1U P1EB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMUC STACKU TEST VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XMUD P1U P1EB STACKU VDD sg13_lv_pmos w=2.4u l=0.13u
XMUBN P1UB P1U VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMUBP P1UB P1U VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* P1 DELAY
* A long-channel inverter lags P1 behind P1A by 5 to 15 ns on both edges, for bottom-plate sampling
XMDLN DELAY1 P1A VSS VSS sg13_lv_nmos w=0.3u l=10u $ lag set by the channel length
XMDLP DELAY1 P1A VDD VDD sg13_lv_pmos w=1.2u l=10u
XCD1 DELAY1 VSS cap_cmim w=3.6u l=3.6u $ 20 fF
XMP1N P1 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 20 fF phase line, edges near 1 ns
XMP1P P1 DELAY1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP1BN P1B P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP1BP P1B P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* TEST GATING
XMTN TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP TESTB TEST VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMSA P1S TEST VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMSB P1S P1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMSC STACKS TEST VDD VDD sg13_lv_pmos w=2.4u l=0.13u
XMSD P1S P1B STACKS VDD sg13_lv_pmos w=2.4u l=0.13u
XMSBN P1SB P1S VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMSBP P1SB P1S VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQA P1T TESTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQB P1T P1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQC STACKQ TESTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQD P1T P1B STACKQ VDD sg13_lv_pmos w=1.2u l=0.13u

* COMPARATOR GAP
* A slow pull-up on 150 fF holds P2 off for 30 ns or more after P1 falls; the sharp inverter behind it
* keeps the slow ramp off the P2 gate
XMGN GAP P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ only the rising edge is slow
XMGP GAP P1 VDD VDD sg13_lv_pmos w=1.2u l=10u
XCG GAP VSS cap_cmim w=10u l=10u $ 150 fF
XMFN HOLD1 GAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMFP HOLD1 GAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* P2 START
XMBA START2 HOLD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBB START2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBC STACK2 HOLD1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMBD START2 CLK STACK2 VDD sg13_lv_pmos w=1.2u l=0.13u
XMP2BN P2B START2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP2BP P2B START2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP2N P2 P2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 20 fF phase line, edges near 1 ns
XMP2P P2 P2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* P2 DELAY
XMDDN DELAY2 P2 VSS VSS sg13_lv_nmos w=0.3u l=10u $ lag set by the channel length
XMDDP DELAY2 P2 VDD VDD sg13_lv_pmos w=1.2u l=10u
XCD2 DELAY2 VSS cap_cmim w=3.6u l=3.6u $ 20 fF
XMP2DN P2D DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 20 fF phase line, edges near 1 ns
XMP2DP P2D DELAY2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2DBN P2DB P2D VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP2DBP P2DB P2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* WIRE ESTIMATES
CwCKB CKB VSS 3f
CwP2DL P2DL VSS 2f
CwSTACK1 STACK1 VSS 3f
CwSTART1 START1 VSS 3f
CwSTACKU STACKU VSS 3f
CwDELAY1 DELAY1 VSS 3f
CwSTACKS STACKS VSS 3f
CwSTACKQ STACKQ VSS 3f
CwTESTB TESTB VSS 3f
CwHOLD1 HOLD1 VSS 3f
CwSTACK2 STACK2 VSS 3f
CwSTART2 START2 VSS 3f
CwDELAY2 DELAY2 VSS 3f
.ends clockgen
