.subckt comparator VDD VSS INP INN CK CAP D DB

* STRONGARM LATCH
XM1 tail CK VSS VSS sg13_lv_nmos w=1u l=0.13u $ tail, half the pair width
* a modest pair keeps the charge kicked onto the floating summer node small
XM2 node_n INP tail VSS sg13_lv_nmos w=2u l=0.5u $ 1 um2 each, about 5.5 mV offset sigma for the pair
XM3 node_p INN tail VSS sg13_lv_nmos w=2u l=0.5u $ 1 um2 each, about 5.5 mV offset sigma for the pair
XM4 out_n out_p node_n VSS sg13_lv_nmos w=1u l=0.13u $ regeneration gm
XM5 out_p out_n node_p VSS sg13_lv_nmos w=1u l=0.13u $ regeneration gm
XM6 out_n out_p VDD VDD sg13_lv_pmos w=1u l=0.13u $ regeneration gm
XM7 out_p out_n VDD VDD sg13_lv_pmos w=1u l=0.13u $ regeneration gm
XM8 out_n CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset within the low phase
XM9 out_p CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset within the low phase
* the inner nodes are also reset, so no charge from the last decision is left on them
XM10 node_n CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset within the low phase
XM11 node_p CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset within the low phase
Cw1 out_n VSS 5f
Cw2 out_p VSS 5f

* OUTPUT BUFFERS
* Both inverters sit in the same state at every reset, so the StrongARM outputs see equal loads
* whatever the last decision was. With the SR latch gates on the outputs, the load followed the
* stored state, and inputs of up to 1.8 mV were decided the wrong way.
XMBN1 on out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the StrongARM
XMBP1 on out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum load on the StrongARM
XMBN2 op out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum load on the StrongARM
XMBP2 op out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum load on the StrongARM

* SR LATCH
* NOR latch on the buffered outputs; each buffer goes to the upper PMOS of its NOR
XM12 decision_b on VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM13 decision_b decision VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM14 decision_b decision sr_n VDD sg13_lv_pmos w=1.2u l=0.13u $ series pair, twice the inverter width
XM15 sr_n on VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ series pair, twice the inverter width
XM16 decision op VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM17 decision decision_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM18 decision decision_b sr_p VDD sg13_lv_pmos w=1.2u l=0.13u $ series pair, twice the inverter width
XM19 sr_p op VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ series pair, twice the inverter width
Cw3 decision VSS 5f
Cw4 decision_b VSS 5f

* CAPTURE CLOCK
XM20 cap_b CAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four gates of load
XM21 cap_b CAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ four gates of load
Cw5 cap_b VSS 5f

* MASTER, OPEN WHILE CAP IS LOW
XM22 master cap_b decision VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate
XM23 master CAP decision VDD sg13_lv_pmos w=0.3u l=0.13u $ transmission gate
XM24 master_b master VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XM25 master_b master VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XM26 master master_b keep_mn VSS sg13_lv_nmos w=0.15u l=0.13u $ clocked feedback, data device at the output
XM27 keep_mn CAP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ clock device at the rail
XM28 master master_b keep_mp VDD sg13_lv_pmos w=0.3u l=0.13u $ clocked feedback, data device at the output
XM29 keep_mp cap_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clock device at the rail

* SLAVE, OPEN WHILE CAP IS HIGH
XM30 slave CAP master_b VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate
XM31 slave cap_b master_b VDD sg13_lv_pmos w=0.3u l=0.13u $ transmission gate
XM32 D slave VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ 90 fF of BIT and DAC gates
XM33 D slave VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 90 fF of BIT and DAC gates
XM34 slave D keep_sn VSS sg13_lv_nmos w=0.15u l=0.13u $ clocked feedback, data device at the output
XM35 keep_sn cap_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ clock device at the rail
XM36 slave D keep_sp VDD sg13_lv_pmos w=0.3u l=0.13u $ clocked feedback, data device at the output
XM37 keep_sp CAP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clock device at the rail
XM38 DB D VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ 40 fF of DAC gates
XM39 DB D VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 40 fF of DAC gates
Cw6 D VSS 5f

* WIRE ESTIMATES
* Latch and stack nodes carry 5 fF of wiring each. With only their junctions, the transient stalled at the
* comparator edges. The clocked feedback keeps its clock devices at the rails, so a stack node never
* shares charge with the latch node when the feedback turns on.
Cwtail tail VSS 5f
Cwnode_n node_n VSS 5f
Cwnode_p node_p VSS 5f
Cwon on VSS 2f
Cwop op VSS 2f
Cwsr_n sr_n VSS 2f
Cwsr_p sr_p VSS 2f
Cwmaster master VSS 5f
Cwmaster_b master_b VSS 5f
Cwkeep_mn keep_mn VSS 5f
Cwkeep_mp keep_mp VSS 5f
Cwslave slave VSS 5f
Cwkeep_sn keep_sn VSS 5f
Cwkeep_sp keep_sp VSS 5f
.ends comparator
