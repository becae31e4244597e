Kumsid integrator 1 output common mode against the differential swing of x1
* Review W1: the CMFB sense switches must pass both outputs at every swing. The DAC bit is held
* at +1. The input equals the reference step for 30 cycles, while the common-mode loop settles from
* its start, then sits 30 mV under it, so x1 moves about 10 mV a cycle (a1 = 1/3) and passes 0.25
* and 0.35 V differential, the swing of a -3 dBFS tone, slowly enough for the common-mode loop to follow. The held values in P1 of each cycle give the common mode and
* the high and low outputs at those two swings, interpolated between cycles.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/integrator1.spice
.include ../circuits/sampler.spice
.param vdd=1.2 vrefp=0.9 vrefn=0.3
.param period=3.906u start=0.5u vd=0.57 settle=30
.options rshunt=1e12

* SUPPLY, REFERENCES AND BIAS
VDD vdd 0 {vdd}
Vvrefp vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 1k
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 1k
Vvcm vcm_source 0 {(vrefp+vrefn)/2}
Rvcm vcm_source vcm 1k
Vvcmi vcmi_source 0 0.35
Rvcmi vcmi_source vcmi 1k
Vvocm vocm_source 0 0.55
Rvocm vocm_source vocm 200k
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Xbias vdd 0 ibias vbp vbn vcp vcn bias

* INPUT
* vrefp - vrefn against the DAC, then vd, changed in the P2 before cycle settle
Vinp inp_source 0 PWL(0 {vrefp} {start+(settle-0.25)*period} {vrefp} {start+(settle-0.25)*period+2n} {(vrefp+vrefn)/2+vd/2})
Rinp inp_source inp 1k
Vinn inn_source 0 PWL(0 {vrefn} {start+(settle-0.25)*period} {vrefn} {start+(settle-0.25)*period+2n} {(vrefp+vrefn)/2-vd/2})
Rinn inn_source inn 1k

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
Xsp vdd 0 inp bp p1 p1b vcm sampler
Xsn vdd 0 inn bn p1 p1b vcm sampler

* DAC BIT HELD AT +1
Vd d_source 0 {vdd}
Rd d_source d 500
Vdb db 0 0

* DEVICE UNDER TEST
* x2 held at the output common mode, so the g path adds no charge
Xint vdd 0 bp bn x1p x1n vt vm vocm vocm d db p1 p1b p1a p2 p2b p2d p1t vcmi vcm vrefp vrefn vocm vbp vbn vcp vcn integrator1

* NEXT-STAGE LOAD
* Cs2 and the summer branch, 0.37 pF a side
XLp x1p 0 cap_cmim w=15.7u l=15.7u
XLn x1n 0 cap_cmim w=15.7u l=15.7u

.control
set num_threads=1
save x1p x1n
* 10 ns step limit, as in the integrator 1 bench: at 20 ns ss_cold stopped on 'timestep too small'
* at vrefp as P1 rose
tran 10n 282.9u 0 10n
* held values in P1 of cycles 0 to 71, a quarter period after the rising edge
let high_250 = 1
let low_250 = 0
let cm_250 = 0
let high_350 = 1
let low_350 = 0
let cm_350 = 0
let reached = 0
let k = 0
let previous = 0
let previous_high = 0
let previous_low = 0
while k < 72
  let at = 0.5u + (k + 0.25) * 3.906u
  meas tran xp find v(x1p) at=$&at
  meas tran xn find v(x1n) at=$&at
  let swing = abs(xp - xn)
  let high = xp
  let low = xn
  if xn gt xp
    let high = xn
    let low = xp
  end
  if k gt 0
    if previous lt 0.25
      if swing ge 0.25
        let f = (0.25 - previous) / (swing - previous)
        let high_250 = previous_high + f * (high - previous_high)
        let low_250 = previous_low + f * (low - previous_low)
        let cm_250 = (high_250 + low_250) / 2
        let reached = reached + 1
      end
    end
    if previous lt 0.35
      if swing ge 0.35
        let f = (0.35 - previous) / (swing - previous)
        let high_350 = previous_high + f * (high - previous_high)
        let low_350 = previous_low + f * (low - previous_low)
        let cm_350 = (high_350 + low_350) / 2
        let reached = reached + 1
      end
    end
  end
  echo "cycle $&k swing $&swing high $&high low $&low"
  let previous = swing
  let previous_high = high
  let previous_low = low
  let k = k + 1
end
if reached lt 2
  echo "cmfb_swing: x1 did not pass both 0.25 and 0.35 V differential"
end
echo "x1_cm_250 = $&cm_250"
echo "x1_high_250 = $&high_250"
echo "x1_low_250 = $&low_250"
echo "x1_cm_350 = $&cm_350"
echo "x1_high_350 = $&high_350"
echo "x1_low_350 = $&low_350"
.endc
.end
