cp_pfd block bench, pulse widths, overlap, delays, skew, phase offsets, narrow fb, supply current, truth table, static margin and power-up
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vddl=1.2
.include ../../spice/cp_pfd.spice

.param period=61.0948n start=10n offset=0 fb_high={period/2-100p} clock=1 sequence=0 ramp=0 ramp_time=10u
.param step_time=100n supply=vddl
.csparam period={period}
.csparam start={start}
.csparam vdd_half={vdd/2}
.csparam vddl_half={vddl/2}
.csparam vddl_corner={vddl}
.csparam step_time={step_time}
.func pin(bit, idle) {supply*(sequence*bit + (1-sequence)*idle)*(1-ramp)}
.func pin_end(bit, idle) {supply*(sequence*bit + (1-sequence)*idle)}

* supplies
Vvdd vdd_source 0 pwl(0 {vdd*(1-ramp)} {ramp_time} {vdd})
Rvdd vdd_source vdd 1
Vvddl vddl_source 0 pwl(0 {supply*(1-ramp)} {ramp_time} {supply})
Rvddl vddl_source vddl 1

* clocks
* a positive offset delays fb, a negative one delays ref, so the leading clock always has the first edge
Vref ref_source 0 pulse(0 {vddl*clock} {start+max(-offset, 0)} 100p 100p {period/2-100p} {period})
Rref ref_source ref 50
Vfb fb_source 0 pulse(0 {vddl*clock} {start+max(offset, 0)} 100p 100p {fb_high} {period})
Rfb fb_source fb 50

* static pins, range 4 and trim 8 in the clocked runs
* truth table steps (sequence=1): tm_up 0 1 0 1 0 0, tm_dn 0 0 1 1 0 0, range 0 4 1 2 7 0, trim 0 8 5 10 15 0
.param t1={step_time} t2={2*step_time} t3={3*step_time} t4={4*step_time} t5={5*step_time} tend={max(ramp_time, 7*step_time)}
Vtmu tmu_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(1,0)} {t2} {pin(1,0)} {t2+2n} {pin(0,0)} {t3} {pin(0,0)} {t3+2n} {pin(1,0)} {t4} {pin(1,0)} {t4+2n} {pin(0,0)} {t5} {pin(0,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vtmd tmd_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(1,0)} {t3} {pin(1,0)} {t3+2n} {pin(1,0)} {t4} {pin(1,0)} {t4+2n} {pin(0,0)} {t5} {pin(0,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vr2 r2_source 0 pwl(0 {pin(0,1)} {t1} {pin(0,1)} {t1+2n} {pin(1,1)} {t2} {pin(1,1)} {t2+2n} {pin(0,1)} {t3} {pin(0,1)} {t3+2n} {pin(0,1)} {t4} {pin(0,1)} {t4+2n} {pin(1,1)} {t5} {pin(1,1)} {t5+2n} {pin(0,1)} {tend} {pin_end(0,1)})
Vr1 r1_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(0,0)} {t3} {pin(0,0)} {t3+2n} {pin(1,0)} {t4} {pin(1,0)} {t4+2n} {pin(1,0)} {t5} {pin(1,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vr0 r0_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(1,0)} {t3} {pin(1,0)} {t3+2n} {pin(0,0)} {t4} {pin(0,0)} {t4+2n} {pin(1,0)} {t5} {pin(1,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vt3 t3_source 0 pwl(0 {pin(0,1)} {t1} {pin(0,1)} {t1+2n} {pin(1,1)} {t2} {pin(1,1)} {t2+2n} {pin(0,1)} {t3} {pin(0,1)} {t3+2n} {pin(1,1)} {t4} {pin(1,1)} {t4+2n} {pin(1,1)} {t5} {pin(1,1)} {t5+2n} {pin(0,1)} {tend} {pin_end(0,1)})
Vt2 t2_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(1,0)} {t3} {pin(1,0)} {t3+2n} {pin(0,0)} {t4} {pin(0,0)} {t4+2n} {pin(1,0)} {t5} {pin(1,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vt1 t1_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(0,0)} {t3} {pin(0,0)} {t3+2n} {pin(1,0)} {t4} {pin(1,0)} {t4+2n} {pin(1,0)} {t5} {pin(1,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Vt0 t0_source 0 pwl(0 {pin(0,0)} {t1} {pin(0,0)} {t1+2n} {pin(0,0)} {t2} {pin(0,0)} {t2+2n} {pin(1,0)} {t3} {pin(1,0)} {t3+2n} {pin(0,0)} {t4} {pin(0,0)} {t4+2n} {pin(1,0)} {t5} {pin(1,0)} {t5+2n} {pin(0,0)} {tend} {pin_end(0,0)})
Rtmu tmu_source tm_up 1k
Rtmd tmd_source tm_dn 1k
Rr2 r2_source range2 1k
Rr1 r1_source range1 1k
Rr0 r0_source range0 1k
Rt3 t3_source trim3 1k
Rt2 t2_source trim2 1k
Rt1 t1_source trim1 1k
Rt0 t0_source trim0 1k

Xpfd ref fb tm_up tm_dn range2 range1 range0 trim3 trim2 trim1 trim0
+ up upb dn dnb upoff upoffb dnoff dnoffb en enb rng2 rng1 rng0 trmb3 trmb2 trmb1 trmb0
+ vdd vddl 0 cp_pfd

* loads
Cup up 0 40f $ drawn core's gate load, 15.0 fF over the swing at typ, and the top cell's 25 fF wire estimate
Cupb upb 0 40f
Cdn dn 0 39f $ as above, 14.2 fF
Cdnb dnb 0 39f
Cupoff upoff 0 30f
Cupoffb upoffb 0 30f
Cdnoff dnoff 0 30f
Cdnoffb dnoffb 0 30f
Cen en 0 30f
Cenb enb 0 30f
Crng2 rng2 0 30f
Crng1 rng1 0 30f
Crng0 rng0 0 30f
Ctrmb3 trmb3 0 30f
Ctrmb2 trmb2 0 30f
Ctrmb1 trmb1 0 30f
Ctrmb0 trmb0 0 30f

.options method=gear reltol=1e-5
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(upoff) v(upoffb) v(dnoff) v(dnoffb) v(en) v(enb)
+ v(rng2) v(rng1) v(rng0) v(trmb3) v(trmb2) v(trmb1) v(trmb0) i(vvdd) i(vvddl)

.control
let vdd_full = 2*vdd_half
let high_level = 0.9*vdd_full
let low_level = 0.1*vdd_full
let stop = start + 3.2*period
let tstop = 7*step_time

* zero offset
tran 10p $&stop 0 20p
meas tran width_up trig v(up) val=$&vdd_half rise=3 targ v(up) val=$&vdd_half fall=3
meas tran width_dn trig v(dn) val=$&vdd_half rise=3 targ v(dn) val=$&vdd_half fall=3
meas tran delay_up trig v(ref) val=$&vddl_half rise=3 targ v(up) val=$&vdd_half rise=3
meas tran delay_dn trig v(fb) val=$&vddl_half rise=3 targ v(dn) val=$&vdd_half rise=3
meas tran skew_up_on trig v(up) val=$&vdd_half rise=3 targ v(upb) val=$&vdd_half fall=3
meas tran skew_up_off trig v(up) val=$&vdd_half fall=3 targ v(upb) val=$&vdd_half rise=3
meas tran skew_dn_on trig v(dn) val=$&vdd_half rise=3 targ v(dnb) val=$&vdd_half fall=3
meas tran skew_dn_off trig v(dn) val=$&vdd_half fall=3 targ v(dnb) val=$&vdd_half rise=3

* full-current overlap, every line within 10 % of its rail
meas tran up_full when v(up)=$&high_level rise=3
meas tran upb_full when v(upb)=$&low_level fall=3
meas tran dn_full when v(dn)=$&high_level rise=3
meas tran dnb_full when v(dnb)=$&low_level fall=3
meas tran up_part when v(up)=$&high_level fall=3
meas tran upb_part when v(upb)=$&low_level rise=3
meas tran dn_part when v(dn)=$&high_level fall=3
meas tran dnb_part when v(dnb)=$&low_level rise=3
let overlap = min(min(up_part, upb_part), min(dn_part, dnb_part)) - max(max(up_full, upb_full), max(dn_full, dnb_full))

let from = start + period - 5e-9
let to = from + 2*period
meas tran ivddl avg i(vvddl) from=$&from to=$&to
meas tran ivdd avg i(vvdd) from=$&from to=$&to
let width0 = width_up - width_dn
let width_up_ps = width_up*1e12
let width_dn_ps = width_dn*1e12
let width_mismatch_ps = abs(width_up - width_dn)*1e12
let overlap_ps = overlap*1e12
let delay_up_ps = delay_up*1e12
let delay_dn_ps = delay_dn*1e12
let delay_mismatch_ps = abs(delay_up - delay_dn)*1e12
let skew_ps = max(abs(skew_up_on), abs(skew_up_off))*1e12
let skew_dn_ps = max(abs(skew_dn_on), abs(skew_dn_off))*1e12
let ivddl_ua = abs(ivddl)*1e6
let ivdd_ua = abs(ivdd)*1e6
echo "width_up_ps = $&width_up_ps"
echo "width_dn_ps = $&width_dn_ps"
echo "width_mismatch_ps = $&width_mismatch_ps"
echo "overlap_ps = $&overlap_ps"
echo "delay_up_ps = $&delay_up_ps"
echo "delay_dn_ps = $&delay_dn_ps"
echo "delay_mismatch_ps = $&delay_mismatch_ps"
let s1 = skew_up_on*1e12
let s2 = skew_up_off*1e12
let s3 = skew_dn_on*1e12
let s4 = skew_dn_off*1e12
echo "skew_up_on_ps = $&s1"
echo "skew_up_off_ps = $&s2"
echo "skew_dn_on_ps = $&s3"
echo "skew_dn_off_ps = $&s4"
echo "skew_ps = $&skew_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "ivddl_ua = $&ivddl_ua"
echo "ivdd_ua = $&ivdd_ua"

* phase offsets, second cycle after the leading clock's first edge
* the error is the up minus dn width less the offset and less the zero-offset difference
set base = "$&width0"
set worst = 0
set shifts = ( 50e-12 -50e-12 2e-9 -2e-9 20e-9 -20e-9 40e-9 -40e-9 55e-9 -55e-9 )
set index = 1
foreach label p50p m50p p2n m2n p20n m20n p40n m40n p55n m55n
  set shift = $shifts[$index]
  alterparam offset=$shift
  reset
  let stop = start + abs($shift) + 2*period + 5e-9
  tran 10p $&stop 0 20p
  meas tran wu trig v(up) val=$&vdd_half rise=2 targ v(up) val=$&vdd_half fall=2
  meas tran wd trig v(dn) val=$&vdd_half rise=2 targ v(dn) val=$&vdd_half fall=2
  let diff_ns = (wu - wd)*1e9
  let error_ps = (wu - wd - ($base) - ($shift))*1e12
  let worst_now = max($worst, abs(error_ps))
  set worst = "$&worst_now"
  echo "diff_{$label}_ns = $&diff_ns"
  echo "error_{$label}_ps = $&error_ps"
  let next = $index + 1
  set index = "$&next"
end
echo "offset_error_ps = $worst"

* narrow fb pulse, as from a divider, leading by 20 ns
alterparam offset=-20e-9
alterparam fb_high=1.9e-9
reset
let stop = start + 20e-9 + 2*period + 5e-9
tran 10p $&stop 0 20p
meas tran wu trig v(up) val=$&vdd_half rise=2 targ v(up) val=$&vdd_half fall=2
meas tran wd trig v(dn) val=$&vdd_half rise=2 targ v(dn) val=$&vdd_half fall=2
let narrow_dn_ns = wd*1e9
let narrow_diff_ns = (wu - wd)*1e9
let narrow_error_ps = (wu - wd - ($base) + 20e-9)*1e12
echo "narrow_dn_ns = $&narrow_dn_ns"
echo "narrow_diff_ns = $&narrow_diff_ns"
echo "narrow_error_ps = $&narrow_error_ps"
let half_high = period/2 - 100e-12
alterparam offset=0
alterparam fb_high=$&half_high

* truth table, clocks stopped
alterparam clock=0
alterparam sequence=1
reset
tran 100p $&tstop 0 1n
compose e_up values 0 1 0 1 0 0
compose e_dn values 0 0 1 1 0 0
compose e_upoff values 0 0 1 0 0 0
compose e_dnoff values 0 1 0 0 0 0
compose e_en values 0 1 1 1 1 0
compose e_rng2 values 0 1 0 0 1 0
compose e_rng1 values 0 0 0 1 1 0
compose e_rng0 values 0 0 1 0 1 0
compose e_trmb3 values 1 0 1 0 0 1
compose e_trmb2 values 1 1 0 1 0 1
compose e_trmb1 values 1 1 1 0 0 1
compose e_trmb0 values 1 1 0 1 0 1
let e_upb = 1 - e_up
let e_dnb = 1 - e_dn
let e_upoffb = 1 - e_upoff
let e_dnoffb = 1 - e_dnoff
let e_enb = 1 - e_en
let errors = 0
let margin = 1
let leak = 0
let k = 0
while k lt 6
  let at = (k + 0.95)*step_time
  let from = (k + 0.8)*step_time
  meas tran idle avg i(vvdd) from=$&from to=$&at
  let leak = max(leak, abs(idle))
  foreach name up upb dn dnb upoff upoffb dnoff dnoffb en enb rng2 rng1 rng0 trmb3 trmb2 trmb1 trmb0
    meas tran value find v($name) at=$&at
    let expect = e_$name
    let want = expect[k]
    let got = value/(2*vdd_half)
    let miss = abs(got - want)
    let margin = min(margin, 1 - miss)
    if miss gt 0.1
      let errors = errors + 1
      echo "miss $name step $&k level $&got"
    end
  end
  let k = k + 1
end
let leak_na = leak*1e9
echo "table_errors = $&errors"
echo "table_margin = $&margin"
echo "static_ivdd_na = $&leak_na"

* static margin
* the truth table is repeated with vddl and the pins lowered together, to find by bisection to
* 10 mV how far vddl can fall before a static line no longer switches against its weak cross
* pair. a run that does not finish counts as a failure
set pass_level = "$&vddl_corner"
set fail_level = 0.3
let gap = $pass_level - $fail_level
while gap gt 0.01
  let try = ($pass_level + $fail_level)/2
  set try = "$&try"
  alterparam supply=$try
  reset
  tran 100p $&tstop 0 1n
  let wrong = 1
  let wrong = (time[length(time)-1] lt 0.999*tstop)
  compose e_upoff values 0 0 1 0 0 0
  compose e_dnoff values 0 1 0 0 0 0
  compose e_en values 0 1 1 1 1 0
  compose e_rng2 values 0 1 0 0 1 0
  compose e_rng1 values 0 0 0 1 1 0
  compose e_rng0 values 0 0 1 0 1 0
  compose e_trmb3 values 1 0 1 0 0 1
  compose e_trmb2 values 1 1 0 1 0 1
  compose e_trmb1 values 1 1 1 0 0 1
  compose e_trmb0 values 1 1 0 1 0 1
  let e_upoffb = 1 - e_upoff
  let e_dnoffb = 1 - e_dnoff
  let e_enb = 1 - e_en
  let k = 0
  while k lt 6
    let at = (k + 0.95)*step_time
    foreach name upoff upoffb dnoff dnoffb en enb rng2 rng1 rng0 trmb3 trmb2 trmb1 trmb0
      meas tran value find v($name) at=$&at
      let expect = e_$name
      let want = expect[k]
      if abs(value/(2*vdd_half) - want) gt 0.1
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end
  if wrong gt 0
    set fail_level = $try
  else
    set pass_level = $try
  end
  let gap = $pass_level - $fail_level
end
let static_margin_mv = (vddl_corner - $pass_level)*1e3
let lowest_vddl_mv = $pass_level*1e3
echo "lowest_vddl_mv = $&lowest_vddl_mv"
echo "static_margin_mv = $&static_margin_mv"
alterparam supply=$&vddl_corner

* power-up, clocks low
alterparam sequence=0
alterparam ramp=1
reset
tran 10n 12u 0 20n
meas tran up_end find v(up) at=12u
meas tran dn_end find v(dn) at=12u
meas tran upb_end find v(upb) at=12u
meas tran dnb_end find v(dnb) at=12u
let powerup_up = up_end/(2*vdd_half)
let powerup_dn = dn_end/(2*vdd_half)
let powerup_upb = upb_end/(2*vdd_half)
let powerup_dnb = dnb_end/(2*vdd_half)
echo "powerup_up = $&powerup_up"
echo "powerup_dn = $&powerup_dn"
echo "powerup_upb = $&powerup_upb"
echo "powerup_dnb = $&powerup_dnb"
.endc
.end
