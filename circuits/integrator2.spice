.subckt integrator2 VDD VSS X1P X1N X2P X2N P1 P1B P1A P2 P2B VCMI VOCM VBP VBN VCP VCN

* SAMPLING CAPACITOR CS2
* One 0.25 pF unit a side, a2 = 0.25/0.64 = 0.39
XCSP TP BP cap_cmim w=12.86u l=12.86u
XCSN TN BN cap_cmim w=12.86u l=12.86u

* INTEGRATING CAPACITOR CI2
XCIP SP X2P cap_cmim w=20.6u l=20.6u
XCIN SN X2N cap_cmim w=20.6u l=20.6u

* BOTTOM-PLATE SWITCHES
* Transmission gates, because x1 reaches 0.75 V where an NMOS alone has almost no drive at 1.08 V
XMBPN BP P1 X1P VSS sg13_lv_nmos w=0.5u l=0.13u
XMBPP BP P1B X1P VDD sg13_lv_pmos w=0.5u l=0.13u
XMBNN BN P1 X1N VSS sg13_lv_nmos w=0.5u l=0.13u
XMBNP BN P1B X1N VDD sg13_lv_pmos w=0.5u l=0.13u
* Both bottom plates go to VOCM in P2, so the common mode that Cs2 brings to the summing nodes
* is VCMI each cycle. A plain short of the two plates left that common mode floating on leakage alone,
* and at ss, 0 C it stayed at the 0.6 V of the supply ramp, which starves OTA 2's input pair.
XMBP BP P2 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMBN BN P2 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u

* TOP-PLATE SWITCHES
XMTP TP P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMTN TN P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMSP TP P2 SP VSS sg13_lv_nmos w=0.3u l=0.13u
XMSN TN P2 SN VSS sg13_lv_nmos w=0.3u l=0.13u

* OTA
XOTA VDD VSS SP SN X2N X2P VOCM P1 P2 P2B VBP VBN VCP VCN ota2

* WIRE ESTIMATES
CwSP SP VSS 2f
CwSN SN VSS 2f
CwTP TP VSS 2f
CwTN TN VSS 2f
CwBP BP VSS 2f
CwBN BN VSS 2f
CwX2P X2P VSS 2f
CwX2N X2N VSS 2f
.ends integrator2
