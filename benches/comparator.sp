Kumsid comparator testbench
.include ../circuits/comparator.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param period=3.906u start=1u vcm=0.6

* SUPPLY AND CLOCKS
* CAP rises 35 ns after CK, inside the shortest gap of the clock generator (about 40 ns at ff_hot)
Vdd vdd 0 {vdd}
Vck ck_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rck ck_source ck 500
Vcap cap_source 0 pulse(0 {vdd} {start+35n} 2n 2n {period/2-60n} {period})
Rcap cap_source cap 500

* INPUTS
* the input of each decision is set 1 us after the previous CK edge and has 3 us (100 time constants) to settle
* cycles: +1 mV, -10 uV, +10 uV, -100 mV, +100 mV, -10 uV
Vinp inp_source 0 pwl(0 {vcm+0.5m}
+ {start+0*period+1u} {vcm+0.5m} {start+0*period+1.01u} {vcm-5u}
+ {start+1*period+1u} {vcm-5u} {start+1*period+1.01u} {vcm+5u}
+ {start+2*period+1u} {vcm+5u} {start+2*period+1.01u} {vcm-50m}
+ {start+3*period+1u} {vcm-50m} {start+3*period+1.01u} {vcm+50m}
+ {start+4*period+1u} {vcm+50m} {start+4*period+1.01u} {vcm-5u})
Vinn inn_source 0 pwl(0 {vcm-0.5m}
+ {start+0*period+1u} {vcm-0.5m} {start+0*period+1.01u} {vcm+5u}
+ {start+1*period+1u} {vcm+5u} {start+1*period+1.01u} {vcm-5u}
+ {start+2*period+1u} {vcm-5u} {start+2*period+1.01u} {vcm+50m}
+ {start+3*period+1u} {vcm+50m} {start+3*period+1.01u} {vcm-50m}
+ {start+4*period+1u} {vcm-50m} {start+4*period+1.01u} {vcm+5u})
Rinp inp_source inp_switch 10k
Rinn inn_source inn_switch 10k

* SUMMER OUTPUT
* Each input floats on the summer's 100 fF load and about 15 fF of branch and wiring once a switch,
* standing in for the summer's input branches, opens 3 ns before CK rises
Vsw sw_source 0 pulse({vdd} 0 {start-3n} 1n 1n {period/2+10n} {period})
Rsw sw_source sw 500
XMswp inp sw inp_switch 0 sg13_lv_nmos w=1u l=0.13u
XMswn inn sw inn_switch 0 sg13_lv_nmos w=1u l=0.13u
XCinp inp 0 cap_cmim w=8.1u l=8.1u
XCinn inn 0 cap_cmim w=8.1u l=8.1u
Cwinp inp 0 15f
Cwinn inn 0 15f

Xdut vdd 0 inp inn ck cap d db comparator

* LOADS
* D drives the BIT driver's first inverter and two DAC gating devices, DB the other two, as in the top
XMbitp bitb d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMbitn bitb d 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMghb ghb d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMghd ghd d 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMgkb gkb db vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMgkd gkd db 0 0 sg13_lv_nmos w=0.3u l=0.13u
Rghb ghb vdd 1meg
Rghd ghd 0 1meg
Rgkb gkb vdd 1meg
Rgkd gkd 0 1meg
Rbitb bitb 0 1g
Cd d 0 10f
Cdb db 0 10f

* gear damps the growing latch mode once the step has grown, which leaves a 10 uV
* decision stuck at the metastable point, so this deck integrates with trap
.options method=trap reltol=1e-5
.tran 5n {start+6*period}
.save v(ck) v(cap) v(d) v(db) v(xdut.decision) i(vdd)

* RESOLUTION OF THE 10 UV CASES
.meas tran resolve_1 trig v(ck) val='vdd/2' rise=1 td='start+0.5*period' targ v(xdut.decision) val='vdd/2' fall=1 td='start+0.5*period'
.meas tran resolve_2 trig v(ck) val='vdd/2' rise=1 td='start+1.5*period' targ v(xdut.decision) val='vdd/2' rise=1 td='start+1.5*period'
.meas tran resolve_5 trig v(ck) val='vdd/2' rise=1 td='start+4.5*period' targ v(xdut.decision) val='vdd/2' fall=1 td='start+4.5*period'

* CAPTURED BITS
* D is read late in each cycle, after CAP has fallen
.meas tran bit_0 find v(d) at='start+0.9*period'
.meas tran bit_1 find v(d) at='start+1.9*period'
.meas tran bit_2 find v(d) at='start+2.9*period'
.meas tran bit_3 find v(d) at='start+3.9*period'
.meas tran bit_4 find v(d) at='start+4.9*period'
.meas tran bit_5 find v(d) at='start+5.9*period'
.meas tran capture_delay trig v(cap) val='vdd/2' rise=1 td='start+1.5*period' targ v(d) val='vdd/2' rise=1 td='start+1.5*period'

* ENERGY
.meas tran supply_charge integ i(vdd) from='start+period' to='start+6*period'

* FIGURES
.meas tran resolve_ns param='1e9*max(max(resolve_1, resolve_2), resolve_5)'
.meas tran sign_errors param='(bit_0 < vdd/2) + (bit_1 > vdd/2) + (bit_2 < vdd/2) + (bit_3 > vdd/2) + (bit_4 < vdd/2) + (bit_5 > vdd/2)'
.meas tran energy_fj param='-1e15*vdd*supply_charge/5'
.meas tran capture_ns param='1e9*capture_delay'

.end
