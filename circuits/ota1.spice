.subckt ota1 VDD VSS INP INN OUTP OUTN VOCM PH1 PH2 PH2B VBP VBN VCP VCN

* TAIL
* 4.6 times the 0.5 uA bias diode, about 2.2 uA
XM1 tail VBP VDD VDD sg13_lv_pmos w=18.4u l=4u ng=2

* INPUT PAIR
* 160 um2 a device for flicker noise and offset, gm/ID about 24 at 1.15 uA
* bulk on the tail to avoid body effect, which would eat the tail headroom at 1.08 V
XM2 foldn INP tail tail sg13_lv_pmos w=40u l=4u ng=4
XM3 foldp INN tail tail sg13_lv_pmos w=40u l=4u ng=4

* FOLDING SINKS
* about 1.65 uA each, long and wide for offset
XM4 foldn VBN VSS VSS sg13_lv_nmos w=14.6u l=10u ng=2
XM5 foldp VBN VSS VSS sg13_lv_nmos w=14.6u l=10u ng=2

* NMOS CASCODES
XM6 OUTN VCN foldn VSS sg13_lv_nmos w=14u l=6u ng=2 $ 0.6 uA, weak inversion, long for gain
XM7 OUTP VCN foldp VSS sg13_lv_nmos w=14u l=6u ng=2

* PMOS CASCODES
XM8 OUTN VCP srcn VDD sg13_lv_pmos w=6u l=2u $ 0.6 uA at 0.2 uA per square
XM9 OUTP VCP srcp VDD sg13_lv_pmos w=6u l=2u

* PMOS SOURCES UNDER COMMON-MODE CONTROL
* 77 um2 each, four times the first cut, so their flicker noise falls below the input pair's
XM10 srcn cmfbgate VDD VDD sg13_lv_pmos w=9.6u l=8u $ 0.6 uA
XM11 srcp cmfbgate VDD VDD sg13_lv_pmos w=9.6u l=8u
* The control net reaches the gates through one short poly link, so a testbench
* can break the common-mode loop across it. It adds a pole near 200 MHz.
XR1 cmfb cmfbgate VSS rppd w=0.5u l=2u

* SWITCHED-CAPACITOR CMFB
* Cs/(Cs+Cc) = 0.2, refreshed to VOCM - VBP in PH1 and shared with Cc in PH2
* Both Cs bottom plates see the same node in both phases, so they share one pair of switches.
XC1 cmfb OUTP cap_cmim w=11.5u l=11.5u $ Cc 0.2 pF
XC2 cmfb OUTN cap_cmim w=11.5u l=11.5u
XC3 sample_bottom samplep cap_cmim w=5.7u l=5.7u $ Cs 50 fF
XC4 sample_bottom samplen cap_cmim w=5.7u l=5.7u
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
.ends
