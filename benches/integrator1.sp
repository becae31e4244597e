Kumsid integrator 1 charge-transfer gain a1 = Cs1/Ci1 against the DAC
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/integrator1.spice
.include ../circuits/sampler.spice
.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param period=3.906u start=0.5u
.options rshunt=1e12

* SUPPLY, REFERENCES AND BIAS
VDD vdd 0 {vdd}
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 1k
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 1k
Vvcm vcm_source 0 {(vrefp+vrefn)/2}
Rvcm vcm_source vcm 1k
Vin in_source 0 {(vrefp+vrefn)/2}
Rin in_source in 1k
Vvcmi vcmi_source 0 0.35
Rvcmi vcmi_source vcmi 1k
Vvocm vocm_source 0 0.55
Rvocm vocm_source vocm 200k
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias vbp vbn vcp vcn bias

* CLOCKS
Vp1 p1_source 0 PULSE(0 {vdd} {start} 2n 2n {period/2-60n} {period})
Rp1 p1_source p1 500
Vp1b p1b_source 0 PULSE({vdd} 0 {start} 2n 2n {period/2-60n} {period})
Rp1b p1b_source p1b 500
Vp1a p1a_source 0 PULSE(0 {vdd} {start} 2n 2n {period/2-70n} {period})
Rp1a p1a_source p1a 500
Vp2 p2_source 0 PULSE(0 {vdd} {start+period/2} 2n 2n {period/2-60n} {period})
Rp2 p2_source p2 500
Vp2b p2b_source 0 PULSE({vdd} 0 {start+period/2} 2n 2n {period/2-60n} {period})
Rp2b p2b_source p2b 500
Vp2d p2d_source 0 PULSE(0 {vdd} {start+period/2+10n} 2n 2n {period/2-60n} {period})
Rp2d p2d_source p2d 500
Vp1t p1t 0 0 $ test mode off

* TRIM LEVELS
* VT and VM at the middle of the ladder, equal, so the trim capacitors add no charge
Vvt vt_source 0 0.45
Rvt vt_source vt 1k
Rvm vt_source vm 1k

* SAMPLERS
* The bootstrapped samplers, on the schematic, sample a zero input in P1
Xsp vdd 0 in bp p1 p1b vcm sampler
Xsn vdd 0 in bn p1 p1b vcm sampler

* DAC BIT
* +1, -1, -1, +1 repeated, changed in the middle of P1, so x1 swings about its start.
* The common-mode loop starts from its operating point and needs about 20 cycles.
Vd d_source 0 PULSE({vdd} 0 {start+1.25*period} 2n 2n {2*period-2n} {4*period})
Rd d_source d 500
Vdb db_source 0 PULSE(0 {vdd} {start+1.25*period} 2n 2n {2*period-2n} {4*period})
Rdb db_source db 500

* DEVICE UNDER TEST
* x2 held at the output common mode, so the g path adds no charge
Xint vdd 0 bp bn x1p x1n vt vm vocm vocm d db p1 p1b p1a p2 p2b p2d p1t vcmi vcm vrefp vrefn vocm vbp vbn vcp vcn integrator1

* NEXT-STAGE LOAD
* Cs2 and the summer branch, 0.37 pF a side
XLp x1p 0 cap_cmim w=15.7u l=15.7u
XLn x1n 0 cap_cmim w=15.7u l=15.7u

.control
set num_threads=1
save x1p x1n vrefp_source vrefn_source
* A 10 ns step limit: with the CMFB shields drawn, the 20 ns limit stopped at ff_hot on a
* 'timestep too small' at vrefp as P1 rose in cycle 15
tran 10n 158.7u 0 10n
let x1 = v(x1p) - v(x1n)
let reference = v(vrefp_source) - v(vrefn_source)
meas tran step find reference at=1u
meas tran x32 find x1 at=126.4685u
meas tran x33 find x1 at=130.3745u
meas tran x35 find x1 at=138.1865u
meas tran x36 find x1 at=142.0925u
meas tran x37 find x1 at=145.9985u
meas tran x39 find x1 at=153.8105u
meas tran x40 find x1 at=157.7165u
let a1 = ((x32 - 2*x33 + 2*x35 - x36) + (x36 - 2*x37 + 2*x39 - x40)) / (8 * step)
let a1_error_pct = 100 * abs(3 * a1 - 1)
print a1
echo "a1_error_pct = $&a1_error_pct"
.endc
.end
