.subckt integrator1 VDD VSS BP BN X1P X1N VT VM X2P X2N D DB P1 P1B P1A P2 P2B P2D P1T VCMI VCM VREFP VREFN VOCM VBP VBN VCP VCN

* SAMPLING CAPACITOR CS1
* 4 units of 0.25 pF a side, the same units as Ci1 so that a1 = 1/3 is a ratio of counts
XCSP0 TP BP cap_cmim w=12.86u l=12.86u
XCSP1 TP BP cap_cmim w=12.86u l=12.86u
XCSP2 TP BP cap_cmim w=12.86u l=12.86u
XCSP3 TP BP cap_cmim w=12.86u l=12.86u
XCSN0 TN BN cap_cmim w=12.86u l=12.86u
XCSN1 TN BN cap_cmim w=12.86u l=12.86u
XCSN2 TN BN cap_cmim w=12.86u l=12.86u
XCSN3 TN BN cap_cmim w=12.86u l=12.86u

* INTEGRATING CAPACITOR CI1
* 12 units a side; X1P rises with the charge taken from the P sampling capacitor
XCIP0 SP X1P cap_cmim w=12.86u l=12.86u
XCIP1 SP X1P cap_cmim w=12.86u l=12.86u
XCIP2 SP X1P cap_cmim w=12.86u l=12.86u
XCIP3 SP X1P cap_cmim w=12.86u l=12.86u
XCIP4 SP X1P cap_cmim w=12.86u l=12.86u
XCIP5 SP X1P cap_cmim w=12.86u l=12.86u
XCIP6 SP X1P cap_cmim w=12.86u l=12.86u
XCIP7 SP X1P cap_cmim w=12.86u l=12.86u
XCIP8 SP X1P cap_cmim w=12.86u l=12.86u
XCIP9 SP X1P cap_cmim w=12.86u l=12.86u
XCIP10 SP X1P cap_cmim w=12.86u l=12.86u
XCIP11 SP X1P cap_cmim w=12.86u l=12.86u
XCIN0 SN X1N cap_cmim w=12.86u l=12.86u
XCIN1 SN X1N cap_cmim w=12.86u l=12.86u
XCIN2 SN X1N cap_cmim w=12.86u l=12.86u
XCIN3 SN X1N cap_cmim w=12.86u l=12.86u
XCIN4 SN X1N cap_cmim w=12.86u l=12.86u
XCIN5 SN X1N cap_cmim w=12.86u l=12.86u
XCIN6 SN X1N cap_cmim w=12.86u l=12.86u
XCIN7 SN X1N cap_cmim w=12.86u l=12.86u
XCIN8 SN X1N cap_cmim w=12.86u l=12.86u
XCIN9 SN X1N cap_cmim w=12.86u l=12.86u
XCIN10 SN X1N cap_cmim w=12.86u l=12.86u
XCIN11 SN X1N cap_cmim w=12.86u l=12.86u

* NTF ZERO PATH
* 2.28 fF against 3 pF gives g = 7.6e-4. Each side samples the opposite x2 output, so the charge subtracts g x2
XCGP TP GP cap_cmim w=1.18u l=1.18u
XCGN TN GN cap_cmim w=1.18u l=1.18u
* Transmission gates, because x2 reaches 0.75 V
XMGP GP P1 X2N VSS sg13_lv_nmos w=0.3u l=0.13u
XMGPP GP P1B X2N VDD sg13_lv_pmos w=0.3u l=0.13u
XMGN GN P1 X2P VSS sg13_lv_nmos w=0.3u l=0.13u
XMGNP GN P1B X2P VDD sg13_lv_pmos w=0.3u l=0.13u
XMGS GP P2 GN VSS sg13_lv_nmos w=0.3u l=0.13u

* TRIM CAPACITORS
* The P side takes VT in P1 and VM in P2, the N side the reverse, so trim code c adds (c - 15.5) x 6.45 mV
* on 61 fF a side, 0.787 mV a code at the input against Cs1 = 1 pF. They sit beside the Cs1 array, so
* TP and TN stay inside the drawn block and only the driven nodes VT and VM come from the trim DAC.
* 6.27 um in place of the 6.315 um they had in the trim DAC: drawn, the top-plate strap over the bottom
* plate's margin adds 0.69 to 0.73 fF from BPT to TP (BNT to TN), in parallel, which read 1.3% larger steps.
XMPT BPT P1 VT VSS sg13_lv_nmos w=0.3u l=0.13u
XMPM BPT P2 VM VSS sg13_lv_nmos w=0.3u l=0.13u
XMNM BNT P1 VM VSS sg13_lv_nmos w=0.3u l=0.13u
XMNT BNT P2 VT VSS sg13_lv_nmos w=0.3u l=0.13u
XCTP TP BPT cap_cmim w=6.27u l=6.27u
XCTN TN BNT cap_cmim w=6.27u l=6.27u

* TOP-PLATE SWITCHES
* Small devices opened on P1A, before the sampler, keep the sampled charge free of signal-dependent injection
XMTP TP P1A VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMTN TN P1A VCMI VSS sg13_lv_nmos w=0.5u l=0.13u
XMSP TP P2 SP VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN TN P2 SN VSS sg13_lv_nmos w=0.5u l=0.13u

* TEST-MODE INPUT
* Both bottom plates sample the same internal 0.6 V node while the samplers are held off
XMQP BP P1T VCM VSS sg13_lv_nmos w=1u l=0.13u
XMQN BN P1T VCM VSS sg13_lv_nmos w=1u l=0.13u

* REFERENCE DAC
* VREFP through PMOS and VREFN through NMOS, each with at least 0.75 V of gate drive at 1.08 V.
* The PMOS sit in their own n-well on VREFP, so there is no body effect and no junction to VDD on the reference.
XMRPP BP HPB VREFP VREFP sg13_lv_pmos w=2u l=0.13u
XMRNP BP LPN VREFN VSS sg13_lv_nmos w=1u l=0.13u
XMRPN BN HNB VREFP VREFP sg13_lv_pmos w=2u l=0.13u
XMRNN BN LNN VREFN VSS sg13_lv_nmos w=1u l=0.13u

* DAC GATING
* HPB = not(P2D and D) drives the P-side VREFP switch; its inverse puts VREFN on the N side
XMGHA HPB P2D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGHB HPB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGHC HPB P2D GHX VSS sg13_lv_nmos w=0.3u l=0.13u
XMGHD GHX D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMGIA LNN HPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGIB LNN HPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMGKA HNB P2D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGKB HNB DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGKC HNB P2D GKX VSS sg13_lv_nmos w=0.3u l=0.13u
XMGKD GKX DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMGLA LPN HNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMGLB LPN HNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OTA
XOTA VDD VSS SP SN X1N X1P VOCM P1 P2 P2B VBP VBN VCP VCN ota1
.ends integrator1
