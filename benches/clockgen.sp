Kumsid clock generator testbench
.include ../circuits/clockgen.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param period=3.906u start=0.5u

* SOURCES
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
Rclk clk_source clk 500
* TEST rises in the low half of the fourth cycle, after the power window
Vtest test_source 0 pwl(0 0 {start+3.75*period} 0 {start+3.75*period+2n} {vdd})
Rtest test_source test 500

Xdut vdd 0 clk test p1 p1b p1a p1ab p2 p2b p2d p2db p1s p1sb p1t p1u p1ub p1eb clockgen

* LOADS
C1 p1 0 20f
C2 p1b 0 20f
C3 p1a 0 20f
C4 p1ab 0 60f
C5 p2 0 20f
C6 p2b 0 20f
C7 p2d 0 20f
C8 p2db 0 20f
C9 p1s 0 30f
C10 p1sb 0 30f
C11 p1t 0 20f
C12 p1u 0 20f
C13 p1ub 0 20f
C14 p1eb 0 20f

.tran 5n {start+5*period}
.save v(clk) v(test) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2d) v(p2db) v(p1s) v(p1sb) v(p1t) v(p1u) v(p1ub) v(p1eb) i(vdd)

* EDGES OF CYCLES 1 AND 2
* falling CLK edges sit at start+(k+0.5)*period and rising ones at start+k*period
.meas tran gap_a trig v(p1a) val='vdd/2' fall=1 td='start+1.25*period' targ v(p2) val='vdd/2' rise=1 td='start+1.25*period'
.meas tran gap_b trig v(p1a) val='vdd/2' fall=1 td='start+2.25*period' targ v(p2) val='vdd/2' rise=1 td='start+2.25*period'
.meas tran lead_a trig v(p1a) val='vdd/2' fall=1 td='start+1.25*period' targ v(p1) val='vdd/2' fall=1 td='start+1.25*period'
.meas tran lead_b trig v(p1a) val='vdd/2' fall=1 td='start+2.25*period' targ v(p1) val='vdd/2' fall=1 td='start+2.25*period'
.meas tran lag_a trig v(p2) val='vdd/2' rise=1 td='start+1.25*period' targ v(p2d) val='vdd/2' rise=1 td='start+1.25*period'
.meas tran lag_b trig v(p2) val='vdd/2' rise=1 td='start+2.25*period' targ v(p2d) val='vdd/2' rise=1 td='start+2.25*period'

* NON-OVERLAP
* a phase counts as on from 10% of the supply (90% for a complement), so the gap is
* taken from the last p1-family release to the first p2-family turn-on and the reverse
.meas tran off_p1 when v(p1)='0.1*vdd' fall=1 td='start+2.25*period'
.meas tran off_p1s when v(p1s)='0.1*vdd' fall=1 td='start+2.25*period'
.meas tran off_p1b when v(p1b)='0.9*vdd' rise=1 td='start+2.25*period'
.meas tran off_p1sb when v(p1sb)='0.9*vdd' rise=1 td='start+2.25*period'
.meas tran on_p2 when v(p2)='0.1*vdd' rise=1 td='start+2.25*period'
.meas tran on_p2b when v(p2b)='0.9*vdd' fall=1 td='start+2.25*period'
.meas tran off_p2d when v(p2d)='0.1*vdd' fall=1 td='start+2.75*period'
.meas tran off_p2db when v(p2db)='0.9*vdd' rise=1 td='start+2.75*period'
.meas tran on_p1a when v(p1a)='0.1*vdd' rise=1 td='start+2.75*period'
.meas tran on_p1ab when v(p1ab)='0.9*vdd' fall=1 td='start+2.75*period'
.meas tran on_p1u when v(p1u)='0.1*vdd' rise=1 td='start+2.75*period'
.meas tran on_p1ub when v(p1ub)='0.9*vdd' fall=1 td='start+2.75*period'
.meas tran on_p1eb when v(p1eb)='0.9*vdd' fall=1 td='start+2.75*period'

* POWER
.meas tran supply_avg avg i(vdd) from='start+period' to='start+3*period'

* TEST GATING
.meas tran p1s_test_max max v(p1s) from='start+4*period' to='start+5*period'
.meas tran p1t_test_max max v(p1t) from='start+4*period' to='start+5*period'

* FIGURES
.meas tran comp_gap_ns param='1e9*min(gap_a, gap_b)'
.meas tran p1a_lead_ns param='1e9*min(lead_a, lead_b)'
.meas tran p2d_lag_ns param='1e9*min(lag_a, lag_b)'
.meas tran fall_gap param='min(on_p2, on_p2b) - max(max(off_p1, off_p1s), max(off_p1b, off_p1sb))'
.meas tran rise_gap param='min(min(min(on_p1a, on_p1ab), min(on_p1u, on_p1ub)), on_p1eb) - max(off_p2d, off_p2db)'
.meas tran nonoverlap_ns param='1e9*min(fall_gap, rise_gap)'
.meas tran power_uw param='-1e6*vdd*supply_avg'
.meas tran p1s_when_test_v param='p1s_test_max'
.meas tran p1t_high_v param='p1t_test_max'

.end
