.subckt kumsid VDD VSS INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT

* SAMPLERS
* ngspice draws mismatch in netlist order. The samplers, integrator 1, the trim DAC and the bias
* come first, in the order of the offset readings' deck, so that a seed gives them the same devices
* in both decks and a trim code read there holds here.
XSP VDD VSS INP BP P1S P1SB VCM sampler
XSN VDD VSS INN BN P1S P1SB VCM sampler

* LOOP FILTER
XI1 VDD VSS BP BN X1P X1N VT VM X2P X2N D DB P1 P1B P1A P2 P2B P2D P1T VCMI VCM VREFP VREFN VOCM VBP VBN VCP VCN integrator1
XTRIM VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VT VM VCMI VOCM VCM trim_dac
XBIAS VDD VSS IBIAS VBP VBN VCP VCN bias
XI2 VDD VSS X1P X1N X2P X2N P1 P1B P1A P2 P2B VCMI VOCM VBP VBN VCP VCN integrator2

* CLOCKS
XCLK VDD VSS CLK TEST P1 P1B P1A P1AB P2 P2B P2D P2DB P1S P1SB P1T P1U P1UB P1EB clockgen

* QUANTISER
XSUM VDD VSS INP INN X1P X1N X2P X2N CP CN P1A P1EB P1U P1UB P2 VCM summer
XCMP VDD VSS CP CN P1AB P2 D DB comparator

* BIT DRIVER
XMB1P BITB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMB1N BITB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB2P BIT BITB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMB2N BIT BITB VSS VSS sg13_lv_nmos w=1u l=0.13u

* WIRE ESTIMATES
CwX1P X1P VSS 10f
CwX1N X1N VSS 10f
CwX2P X2P VSS 10f
CwX2N X2N VSS 10f
CwCP CP VSS 3f
CwCN CN VSS 3f
CwD D VSS 5f
CwDB DB VSS 5f
* Phase lines run from the clock generator across the macro, about 100 um of Metal2 each
CwP1 P1 VSS 10f
CwP1B P1B VSS 10f
CwP1A P1A VSS 10f
CwP1AB P1AB VSS 10f
CwP1EB P1EB VSS 10f
CwP2 P2 VSS 10f
CwP2B P2B VSS 10f
CwP2D P2D VSS 10f
CwP1S P1S VSS 10f
CwP1SB P1SB VSS 10f
CwP1T P1T VSS 10f
CwP1U P1U VSS 10f
CwP1UB P1UB VSS 10f
.ends kumsid
