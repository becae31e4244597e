Kumsid OTA1 loop gain in both phases, common-mode loop and supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.param vdd=1.2 vrefp=0.9 vrefn=0.3

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
Vsense vdd vdd_ota 0
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vvocm vocm_source 0 0.55
Rvocm vocm_source vocm 200k
Vvcmi vcmi_source 0 0.35
Rvcmi vcmi_source vcmi 1k
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 1k

* CLOCKS
* the DC values hold one phase at a time for the AC runs
Vph1 ph1_source 0 DC 0 PULSE(0 {vdd} 20n 2n 2n 1.9u 3.906u)
Rph1 ph1_source ph1 500
Vph2 ph2_source 0 DC 0 PULSE(0 {vdd} 1.973u 2n 2n 1.9u 3.906u)
Rph2 ph2_source ph2 500
Vph2b ph2b_source 0 DC {vdd} PULSE({vdd} 0 1.973u 2n 2n 1.9u 3.906u)
Rph2b ph2b_source ph2b 500

* DEVICE UNDER TEST
Xbias vdd 0 ibias vbp vbn vcp vcn bias
Xota vdd_ota 0 inp inn outp outn vocm ph1 ph2 ph2b vbp vbn vcp vcn ota1

* WIRE ESTIMATES
* On OTA 1's inner nodes: the subcircuit is drawn, and its extraction carries the wiring
Cwtail xota.tail 0 2f
Cwfoldn xota.foldn 0 2f
Cwfoldp xota.foldp 0 2f
Cwsrcn xota.srcn 0 1f
Cwsrcp xota.srcp 0 1f
Cwcmfb xota.cmfb 0 3f
Cwcmfbgate xota.cmfbgate 0 2f

* INTEGRATOR 1 NETWORK
XCip sump outn cap_cmim w=44.7u l=44.7u $ Ci1 3 pF
XCin sumn outp cap_cmim w=44.7u l=44.7u
XCsp samplep sump_switch cap_cmim w=25.8u l=25.8u $ Cs1 1 pF
XCsn samplen sumn_switch cap_cmim w=25.8u l=25.8u
XCtp trimp sump_switch cap_cmim w=10.3u l=10.3u $ trim 0.16 pF
XCtn trimn sumn_switch cap_cmim w=10.3u l=10.3u
Rsp sump sump_switch 1e12 $ PH2 top-plate switch
Rsn sumn sumn_switch 1e12
Rbp samplep vrefp 1e12 $ PH2 DAC switch
Rbn samplen vrefp 1e12
Rtp trimp vrefp 1e12
Rtn trimn vrefp 1e12

* NEXT-STAGE LOAD
XC2p load2p outp_switch cap_cmim w=12.9u l=12.9u $ Cs2 0.25 pF
XC2n load2n outn_switch cap_cmim w=12.9u l=12.9u
XCmp loadmp outp_switch cap_cmim w=8.9u l=8.9u $ summer 0.12 pF
XCmn loadmn outn_switch cap_cmim w=8.9u l=8.9u
Rop outp outp_switch 1e12 $ PH1 switch
Ron outn outn_switch 1e12
R2p load2p vcmi 1k
R2n load2n vcmi 1k
Rmp loadmp vcmi 1k
Rmn loadmn vcmi 1k
Cwp outp 0 20f
Cwn outn 0 20f

* LOOP INJECTION
* Middlebrook double injection at the OTA inputs, and across the link
* between the CMFB capacitors and the gates they control. A source across the
* link replaces it, and no current flows in the link in the current-injection runs.
Vip inp sump DC 0 AC 0
Vin inn sumn DC 0 AC 0
Iip 0 sump AC 0
Iin 0 sumn AC 0
Vcm xota.cmfbgate xota.cmfb DC 0 AC 0
Icm 0 xota.cmfb AC 0

* DC PATHS FOR THE OPERATING POINT
* The summing nodes and the control net only see capacitors, so 1e12 H paths
* give them the steady state of the switched-capacitor loops and open above 1 Hz.
Efbp feedp vcmi outn vocm 1
Efbn feedn vcmi outp vocm 1
Lfbp sump feedp 1e12
Lfbn sumn feedn 1e12
Ecmp cmhalf vbp outp vocm 0.5
Ecmn feedcm cmhalf outn vocm 0.5
Lcm xota.cmfb feedcm 1e12

.control
let vsupply = @vdd[dc]
save sump sumn inp inn outp outn xota.cmfb xota.cmfbgate i(vip) i(vin) i(vcm)

* PH2, INTEGRATING
alter vph2 dc = $&vsupply
alter vph2b dc = 0
alter rsp = 2k
alter rsn = 2k
alter rbp = 2k
alter rbn = 2k
alter rtp = 2k
alter rtn = 2k
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 20 1 100meg
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 20 1 100meg
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 1 100meg
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 1 100meg
alter @icm[acmag] = 0

* PH1, SAMPLED BY THE NEXT STAGE
alter vph2 dc = 0
alter vph2b dc = $&vsupply
alter vph1 dc = $&vsupply
alter rsp = 1e12
alter rsn = 1e12
alter rbp = 1e12
alter rbn = 1e12
alter rtp = 1e12
alter rtn = 1e12
alter rop = 2k
alter ron = 2k
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 1 100meg
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 1 100meg
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 1 100meg
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 1 100meg
alter @icm[acmag] = 0

* LOOP GAINS
* Tv and Ti combine as T = (Tv Ti - 1) / (Tv + Ti + 2)
setplot ac8
let gain = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(inn) - ac1.v(inp))
let dc_gain = db(gain[0])

let tv = -(ac1.v(sump) - ac1.v(sumn)) / (ac1.v(inp) - ac1.v(inn))
let ix = -(ac2.i(vip) - ac2.i(vin))
let ti = (2 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
meas ac ugf_ph2 when loopmag=1 fall=1 from=100
meas ac phase_ph2 find loopphase at=ugf_ph2

let tv = -ac3.v(xota.cmfb) / ac3.v(xota.cmfbgate)
let ix = -ac4.i(vcm)
let ti = (1 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
meas ac ugf_cm_ph2 when loopmag=1 fall=1 from=100
meas ac phase_cm_ph2 find loopphase at=ugf_cm_ph2

let tv = -(ac5.v(sump) - ac5.v(sumn)) / (ac5.v(inp) - ac5.v(inn))
let ix = -(ac6.i(vip) - ac6.i(vin))
let ti = (2 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
meas ac ugf_ph1 when loopmag=1 fall=1 from=100
meas ac phase_ph1 find loopphase at=ugf_ph1

let tv = -ac7.v(xota.cmfb) / ac7.v(xota.cmfbgate)
let ix = -ac8.i(vcm)
let ti = (1 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
meas ac ugf_cm_ph1 when loopmag=1 fall=1 from=100
meas ac phase_cm_ph1 find loopphase at=ugf_cm_ph1

let margin_ph2 = 180 + phase_ph2
let margin_ph1 = 180 + phase_ph1
let margin = margin_ph2
if margin_ph1 < margin_ph2
  let margin = margin_ph1
end
let cm_margin_ph2 = 180 + phase_cm_ph2
let cm_margin_ph1 = 180 + phase_cm_ph1
let cm_margin = cm_margin_ph2
if cm_margin_ph1 < cm_margin_ph2
  let cm_margin = cm_margin_ph1
end

echo "dc_gain_db = $&dc_gain"
echo "phase_margin_deg = $&margin"
echo "cm_phase_margin_deg = $&cm_margin"

* SUPPLY CURRENT
* Taken from the operating point in PH1, because the transient with the 1e12 H
* paths stalls on clock edges. The CMFB switching charge is left out.
save i(vsense)
op
let idd = 1e6 * i(vsense)
echo "idd_ua = $&idd"
.endc
.end
