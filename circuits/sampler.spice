.subckt sampler VDD VSS IN OUT CK CKB VCM

* MAIN SWITCH
* Its channel charge lands on the floating bottom plate. Wide because VGS is only the 0.6 V of the
* boot capacitor, with up to 0.9 V of source-bulk bias at the top of the input range
XMS IN BOOST OUT VSS sg13_lv_nmos w=4u l=0.13u

* BOOT CAPACITOR
XCB TOP BOTTOM cap_cmim w=14.1u l=14.1u $ 0.3 pF against about 15 fF on BOOST

* RECHARGE IN HOLD
* The boot capacitor charges to VCM (0.6 V from the reference divider) rather than VDD, so BOOST
* peaks at VIN + 0.6 = 1.5 V and no terminal pair of any device here exceeds the 1.6 V of its
* model card. A VDD-charged capacitor put 2.1 V across XMT's gate and XMGC's drain junction.
XMC TOP CKB VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ refills 0.3 pF well within a half period

* BOTTOM PLATE
XMB1 BOTTOM CKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ minimum, nanoseconds against a 1.9 us hold
XMB2 IN BOOST BOTTOM VSS sg13_lv_nmos w=2u l=0.13u $ charges the boot capacitor from IN

* GATE DRIVE
* The n-well sits on TOP so that no junction opens when TOP rises above VDD
XMT BOOST CKB TOP TOP sg13_lv_pmos w=1u l=0.13u $ lifts BOOST in about 1 ns
* The cascode keeps the pull-down's drain under VDD, which also keeps its hot leakage off BOOST
XMGC BOOST VDD CASCODE VSS sg13_lv_nmos w=1u l=0.13u
XMG CASCODE CKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ turns the switch off within 2 ns
.ends sampler
