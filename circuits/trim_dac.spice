.subckt trim_dac VDD VSS VREFP VREFN T0 T1 T2 T3 T4 VT VM VCMI VOCM VCM

* REFERENCE DIVIDER
* 1.5 MOhm across the references draws 0.4 uA. VCMI sits 50 mV above VREFN, VOCM 250 mV and VCM 300 mV
XR0 VREFN VCMI VSS rppd w=0.5u l=240u

* TRIM LADDER
* VCMI to VOCM in 31 equal steps of 6.45 mV, taps L0 to L31, with the middle unit split to give VM.
* A step is one resistor, so its error is that resistor's mismatch alone: 1u x 62u units hold about
* 0.2% sigma, where binary-weighted capacitors put 31 units' mismatch on the middle step.
XRL0 VCMI L1 VSS rppd w=1u l=61.9u
XRL1 L1 L2 VSS rppd w=1u l=61.9u
XRL2 L2 L3 VSS rppd w=1u l=61.9u
XRL3 L3 L4 VSS rppd w=1u l=61.9u
XRL4 L4 L5 VSS rppd w=1u l=61.9u
XRL5 L5 L6 VSS rppd w=1u l=61.9u
XRL6 L6 L7 VSS rppd w=1u l=61.9u
XRL7 L7 L8 VSS rppd w=1u l=61.9u
XRL8 L8 L9 VSS rppd w=1u l=61.9u
XRL9 L9 L10 VSS rppd w=1u l=61.9u
XRL10 L10 L11 VSS rppd w=1u l=61.9u
XRL11 L11 L12 VSS rppd w=1u l=61.9u
XRL12 L12 L13 VSS rppd w=1u l=61.9u
XRL13 L13 L14 VSS rppd w=1u l=61.9u
XRL14 L14 L15 VSS rppd w=1u l=61.9u
* The middle step (codes 15 to 16) is the one the integrator reads and the one with the most spread
* over mismatch (0.7834 to 0.7997 mV at ss_cold over 16 seeds with halves of 30.82u), so its two
* halves are 0.7% shorter than half a unit less a contact head, which centres it lower in its window.
XRL15A L15 VM VSS rppd w=1u l=30.6u $ half unit less a contact head, less 0.7% for the middle step
XRL15B VM L16 VSS rppd w=1u l=30.6u $ half unit less a contact head, less 0.7% for the middle step
XRL16 L16 L17 VSS rppd w=1u l=61.9u
XRL17 L17 L18 VSS rppd w=1u l=61.9u
XRL18 L18 L19 VSS rppd w=1u l=61.9u
XRL19 L19 L20 VSS rppd w=1u l=61.9u
XRL20 L20 L21 VSS rppd w=1u l=61.9u
XRL21 L21 L22 VSS rppd w=1u l=61.9u
XRL22 L22 L23 VSS rppd w=1u l=61.9u
XRL23 L23 L24 VSS rppd w=1u l=61.9u
XRL24 L24 L25 VSS rppd w=1u l=61.9u
XRL25 L25 L26 VSS rppd w=1u l=61.9u
XRL26 L26 L27 VSS rppd w=1u l=61.9u
XRL27 L27 L28 VSS rppd w=1u l=61.9u
XRL28 L28 L29 VSS rppd w=1u l=61.9u
XRL29 L29 L30 VSS rppd w=1u l=61.9u
XRL30 L30 VOCM VSS rppd w=1u l=61.9u

* UPPER DIVIDER
XR5 VOCM VCM VSS rppd w=0.5u l=240u
XR6 VCM D6 VSS rppd w=0.5u l=240u
XR7 D6 D7 VSS rppd w=0.5u l=240u
XR8 D7 D8 VSS rppd w=0.5u l=240u
XR9 D8 D9 VSS rppd w=0.5u l=240u
XR10 D9 D10 VSS rppd w=0.5u l=240u
XR11 D10 VREFP VSS rppd w=0.5u l=240u

* CODE COMPLEMENTS
XMI0P T0B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI0N T0B T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI1P T1B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N T1B T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI2P T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N T2B T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI3P T3B T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI3N T3B T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMI4P T4B T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI4N T4B T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* TAP SELECTION
* A binary tree of NMOS switches takes tap L(code) to VT. The taps lie between 0.35 and 0.55 V, where an
* NMOS keeps at least 0.5 V of gate drive at 1.08 V. The tree carries only the trim capacitors' charge.
* bit 0
XMS0_0 S0_0 T0B VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_1 S0_0 T0 L1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_2 S0_1 T0B L2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_3 S0_1 T0 L3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_4 S0_2 T0B L4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_5 S0_2 T0 L5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_6 S0_3 T0B L6 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_7 S0_3 T0 L7 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_8 S0_4 T0B L8 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_9 S0_4 T0 L9 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_10 S0_5 T0B L10 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_11 S0_5 T0 L11 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_12 S0_6 T0B L12 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_13 S0_6 T0 L13 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_14 S0_7 T0B L14 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_15 S0_7 T0 L15 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_16 S0_8 T0B L16 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_17 S0_8 T0 L17 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_18 S0_9 T0B L18 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_19 S0_9 T0 L19 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_20 S0_10 T0B L20 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_21 S0_10 T0 L21 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_22 S0_11 T0B L22 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_23 S0_11 T0 L23 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_24 S0_12 T0B L24 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_25 S0_12 T0 L25 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_26 S0_13 T0B L26 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_27 S0_13 T0 L27 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_28 S0_14 T0B L28 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_29 S0_14 T0 L29 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_30 S0_15 T0B L30 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS0_31 S0_15 T0 VOCM VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 1
XMS1_0 S1_0 T1B S0_0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_1 S1_0 T1 S0_1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_2 S1_1 T1B S0_2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_3 S1_1 T1 S0_3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_4 S1_2 T1B S0_4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_5 S1_2 T1 S0_5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_6 S1_3 T1B S0_6 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_7 S1_3 T1 S0_7 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_8 S1_4 T1B S0_8 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_9 S1_4 T1 S0_9 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_10 S1_5 T1B S0_10 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_11 S1_5 T1 S0_11 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_12 S1_6 T1B S0_12 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_13 S1_6 T1 S0_13 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_14 S1_7 T1B S0_14 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1_15 S1_7 T1 S0_15 VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 2
XMS2_0 S2_0 T2B S1_0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_1 S2_0 T2 S1_1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_2 S2_1 T2B S1_2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_3 S2_1 T2 S1_3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_4 S2_2 T2B S1_4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_5 S2_2 T2 S1_5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_6 S2_3 T2B S1_6 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2_7 S2_3 T2 S1_7 VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 3
XMS3_0 S3_0 T3B S2_0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3_1 S3_0 T3 S2_1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3_2 S3_1 T3B S2_2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS3_3 S3_1 T3 S2_3 VSS sg13_lv_nmos w=0.3u l=0.13u
* bit 4
XMS4_0 VT T4B S3_0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMS4_1 VT T4 S3_1 VSS sg13_lv_nmos w=0.3u l=0.13u

* TRIM CAPACITORS
* The trim capacitors and their switches are in integrator 1, beside Cs1; VT and VM drive them.

* WIRE ESTIMATES
* The ladder runs about 300 um, so each tap carries a little wiring
CwVCMI VCMI VSS 3f
CwVOCM VOCM VSS 3f
CwVCM VCM VSS 3f
* VT and VM run from the ladder to the trim switches in integrator 1, about 100 um of Metal2 each,
* as the phase lines across the macro; equal on both, so the wire adds no step of its own
CwVT VT VSS 10f
CwVM VM VSS 10f
CwT0B T0B VSS 2f
CwT1B T1B VSS 2f
CwT2B T2B VSS 2f
CwT3B T3B VSS 2f
CwT4B T4B VSS 2f
.ends trim_dac
