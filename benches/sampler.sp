Kumsid sampler, full-scale 1 kHz tone held on Cs1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../circuits/sampler.spice

.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param vcmi=0.35 period=3.90625u width=1.9u
.options reltol=1e-5 method=gear

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src refp 1k
VREFN refn_src 0 {vrefn}
RREFN refn_src refn 1k
* VCM as the reference divider gives it, 375 kOhm from its midpoint
RVCMP refp vcm 750k
RVCMN vcm refn 750k
Cwvcm vcm 0 3f
VCMI cmi_src 0 {vcmi}
RCMI cmi_src cmi 1k

* INPUT PIN
VIN sig 0 sin(0.6 0.3 1k)
RIN sig in 1k
CIN in 0 1p

* CLOCKS
* P1A opens the top plate 8 ns before CK falls
VCK ck_src 0 pulse(0 {vdd} 20n 2n 2n {width} {period})
RCK ck_src ck 500
VCKB ckb_src 0 pulse({vdd} 0 20n 2n 2n {width} {period})
RCKB ckb_src ckb 500
VP1A p1a_src 0 pulse(0 {vdd} 20n 2n 2n {width-8n} {period})
RP1A p1a_src p1a 500

* SAMPLER AND CS1
XDUT vdd 0 in bottom ck ckb vcm sampler
XCS top bottom cap_cmim w=25.8u l=25.8u
XMTOP top p1a cmi 0 sg13_lv_nmos w=0.5u l=0.13u
XMDACP refp vdd bottom vdd sg13_lv_pmos w=2u l=0.13u
XMDACN bottom 0 refn 0 sg13_lv_nmos w=1u l=0.13u
Cw1 top 0 2f
Cw2 bottom 0 2f

* HELD SAMPLES
* Each held value is read 60 ns after CK falls, where P2D starts integrator 1's charge transfer,
* after four warm-up cycles. Read later, hot leakage of the open switch adds a droop that the
* integrator never sees, because the DAC drives the bottom plate from P2D on.
.control
save v(top) v(bottom) v(vdd) v(in) v(ck) v(ckb) v(vcm) v(xdut.boost) v(xdut.top) v(xdut.bottom) v(xdut.cascode)
tran 3.90625u 1013.70075u 17.607u 20n
set wr_singlescale
set wr_vecnames
* Node voltages for the device stress, before linearize thins them out
wrdata sampler_nodes.txt v(vdd) v(in) v(bottom) v(ck) v(ckb) v(vcm) v(xdut.boost) v(xdut.top) v(xdut.bottom) v(xdut.cascode)
linearize v(top) v(bottom)
let held = v(bottom) - v(top)
wrdata sampler_held.txt held
.endc

.end
