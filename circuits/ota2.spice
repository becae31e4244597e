.subckt ota2 VDD VSS INP INN OUTP OUTN VOCM PH1 PH2 PH2B VBP VBN VCP VCN

* TAIL
XM1 tail VBP VDD VDD sg13_lv_pmos w=7.2u l=4u $ 0.9 uA at the bias diode density

* INPUT PAIR
* gm/ID about 24 at 0.45 uA, the input sees only shaped error after integrator 1
XM2 foldn INP tail tail sg13_lv_pmos w=10u l=2u
XM3 foldp INN tail tail sg13_lv_pmos w=10u l=2u

* FOLDING SINKS
XM4 foldn VBN VSS VSS sg13_lv_nmos w=6.6u l=10u $ 0.75 uA
XM5 foldp VBN VSS VSS sg13_lv_nmos w=6.6u l=10u

* NMOS CASCODES
XM6 OUTN VCN foldn VSS sg13_lv_nmos w=5u l=4u $ 0.3 uA, same density as in ota1
XM7 OUTP VCN foldp VSS sg13_lv_nmos w=5u l=4u

* PMOS CASCODES
XM8 OUTN VCP srcn VDD sg13_lv_pmos w=3u l=2u $ 0.3 uA, same density as in ota1
XM9 OUTP VCP srcp VDD sg13_lv_pmos w=3u l=2u

* PMOS SOURCES UNDER COMMON-MODE CONTROL
XM10 srcn cmfbgate VDD VDD sg13_lv_pmos w=2.4u l=4u $ 0.3 uA
XM11 srcp cmfbgate VDD VDD sg13_lv_pmos w=2.4u l=4u
* The control net reaches the gates through one short poly link, so a testbench
* can break the common-mode loop across it.
XR1 cmfb cmfbgate VSS rppd w=0.5u l=2u

* SWITCHED-CAPACITOR CMFB
* Cs/(Cs+Cc) = 0.2, refreshed to VOCM - VBP in PH1 and shared with Cc in PH2
XC1 cmfb OUTP cap_cmim w=8.1u l=8.1u $ Cc 0.1 pF
XC2 cmfb OUTN cap_cmim w=8.1u l=8.1u
XC3 sample_bottom samplep cap_cmim w=4u l=4u $ Cs 25 fF
XC4 sample_bottom samplen cap_cmim w=4u l=4u
* The output sense switches are transmission gates: at ss, 0 C and 1.08 V an NMOS alone passed
* 0.65 V through 17 MOhm and stopped sensing the high output, so the common mode rose with the swing
XM12 samplep PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XM12P samplep PH2B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u
XM13 samplen PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
XM13P samplen PH2B OUTN VDD sg13_lv_pmos w=0.5u l=0.13u
XM14 sample_bottom PH2 cmfb VSS sg13_lv_nmos w=0.5u l=0.13u
XM15 samplep PH1 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u
XM16 samplen PH1 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u
XM17 sample_bottom PH1 VBP VSS sg13_lv_nmos w=0.5u l=0.13u

* WIRE LOADS
Cw1 tail VSS 2f
Cw2 foldn VSS 2f
Cw3 foldp VSS 2f
Cw4 srcn VSS 1f
Cw5 srcp VSS 1f
Cw6 cmfb VSS 2f
Cwcmfbgate cmfbgate VSS 2f
.ends
