.subckt summer VDD VSS UP UN X1P X1N X2P X2N OP ON P1A P1EB P1U P1UB P2 VCM

* BRANCH CAPACITORS
* 20 : 120 : 154 fF for the weights 1 : 6 : 7.7 of u, x1 and x2
XCUP OP UPB cap_cmim w=3.6u l=3.6u
XCAP OP APB cap_cmim w=8.89u l=8.89u
XCBP OP BPB cap_cmim w=10.08u l=10.08u
XCUN ON UNB cap_cmim w=3.6u l=3.6u
XCAN ON ANB cap_cmim w=8.89u l=8.89u
XCBN ON BNB cap_cmim w=10.08u l=10.08u

* LOAD
* Once the input branches open, each output keeps only these caps and the comparator gate. Without
* them the outputs held about 15 fF, and the StrongARM's kickback moved them by 0.33 V.
XCLP OP VSS cap_cmim w=8.1u l=8.1u $ 100 fF, the decision keeps 3/4 of the summed signal
XCLN ON VSS cap_cmim w=8.1u l=8.1u

* INPUT SWITCHES
* The input branch is a transmission gate because u spans 0.3 to 0.9 V; P1U stays low in test mode
XMUNP UPB P1U UP VSS sg13_lv_nmos w=0.3u l=0.13u
XMUPP UPB P1UB UP VDD sg13_lv_pmos w=0.3u l=0.13u
* x1 and x2 reach 0.75 V, where an NMOS alone has 171 MOhm at ss, 0 C and 1.08 V, so each
* branch is a transmission gate. P1EB opens the PMOS one gate before P1A opens the NMOS.
XMAP APB P1A X1P VSS sg13_lv_nmos w=1u l=0.13u
XMAPP APB P1EB X1P VDD sg13_lv_pmos w=1u l=0.13u
XMBP BPB P1A X2P VSS sg13_lv_nmos w=1u l=0.13u
XMBPP BPB P1EB X2P VDD sg13_lv_pmos w=1u l=0.13u
XMUNN UNB P1U UN VSS sg13_lv_nmos w=0.3u l=0.13u
XMUPN UNB P1UB UN VDD sg13_lv_pmos w=0.3u l=0.13u
XMAN ANB P1A X1N VSS sg13_lv_nmos w=1u l=0.13u
XMANP ANB P1EB X1N VDD sg13_lv_pmos w=1u l=0.13u
XMBN BNB P1A X2N VSS sg13_lv_nmos w=1u l=0.13u
XMBNP BNB P1EB X2N VDD sg13_lv_pmos w=1u l=0.13u

* RESET
* Bottom plates are shorted in pairs, so only differential charge reaches the comparator
XMRU UPB P2 UNB VSS sg13_lv_nmos w=0.3u l=0.13u
XMRA APB P2 ANB VSS sg13_lv_nmos w=0.3u l=0.13u
XMRB BPB P2 BNB VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP OP P2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMRN ON P2 VCM VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE ESTIMATES
CwOP OP VSS 2f
CwON ON VSS 2f
CwUPB UPB VSS 2f
CwUNB UNB VSS 2f
CwAPB APB VSS 2f
CwANB ANB VSS 2f
CwBPB BPB VSS 2f
CwBNB BNB VSS 2f
.ends summer
