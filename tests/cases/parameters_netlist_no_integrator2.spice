* MODULATOR PIECES

.subckt integrator1 VDD VSS BP BN X1P X1N TP TN X2P X2N GP GN SP SN
XCSP0 TP BP cap_cmim w=10u l=10u
XCSP1 TP BP cap_cmim w=10u l=10u
XCSN0 TN BN cap_cmim w=10u l=10u
XCSN1 BN TN cap_cmim w=10u l=10u
XCIP SP X1P cap_cmim w=20u l=25u
XCIN SN X1N cap_cmim w=20u l=25u
XGP TP GP cap_cmim w=5u l=5u
XGN TN GN cap_cmim w=5u l=6u
XLP X1P VSS cap_cmim w=3u l=3u
C0 TP VSS 5f
C1 TP X2P 1.5f
C2 TP BP 2f
C3 SP TP 0.7f
C4 TN VSS 4f
C5 X1N TN 0.5f
C6 X1P VSS 3f
XCTP TP BPT cap_cmim w=6u l=6u
XCTN TN BNT cap_cmim w=6u l=6u
.ends integrator1

.subckt trim_dac VDD VSS VT VM
.ends trim_dac


.subckt ota1 VDD VSS INP INN OUTP OUTN VBP VBN
XM1 tail VBP VDD VDD sg13_lv_pmos w=18.4u l=4u ng=2
XM2 foldn INP tail tail sg13_lv_pmos w=40u l=4u ng=4
XM4 foldn VBN VSS VSS SG13_LV_NMOS w=14.6u l=10u ng=2
XM9 OUTP VBN VSS VSS sg13_hv_nmos w=1u l=1u
XCC OUTP VSS cap_cmim w=2u l=2u
R1 OUTN VSS 1k
.ends ota1
