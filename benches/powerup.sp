power-up from range 0 to range 4 with the clocks running, trim 8
.include spice/cplf.spice
.param fref=16.368e6 tref={1/fref}
.options method=gear reltol=1e-3

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* one clock into both inputs, zero phase error
Vref REFS 0 PULSE(0 {vddl} 10n 100p 100p {tref/2-100p} {tref})
Rref REFS REF 50
Vfb FBS 0 PULSE(0 {vddl} 10n 100p 100p {tref/2-100p} {tref})
Rfb FBS FB 50

* control pins, range 0 stepped to 4, normal mode
Vhi HI 0 {vddl}
Vr2 R2S 0 PWL(0 0 1u 0 1.002u {vddl})
Rr2 R2S RANGE2 1k
Rr1 0 RANGE1 1k
Rr0 0 RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu 0 TM_UP 1k
Rtd 0 TM_DN 1k

Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf
Xload VCTRL 0 cap_cmim w=36.5u l=36.5u $ vco varactor

* vctrl start
* a switch holds vctrl at 1.5 V through the operating point and opens at 1 ns. an initial
* condition is not enough, because where the operating point fails, as it did at the slow corner,
* ngspice falls back on a transient operating point that drops every initial condition
Vstart START 0 1.5
Vhold HOLD 0 PWL(0 1 1n 1 2n 0)
Shold START VCTRL HOLD 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

.control
* the power-down reading is the half microsecond before the step at 1 us, and the run ends
* 3.5 us after it. vx settles within a microsecond, and by then both gate lines ramp together
save i(vdd) i(vddl) v(vctrl) v(xdut.vx)
tran 1n 4.5u 0 1n
rusage time traniter tranpoints
meas tran ivdd_static find i(vdd) at=5n
meas tran ivdd_off avg i(vdd) from=0.5u to=1u
meas tran ivddl_off avg i(vddl) from=0.5u to=1u
let ivdd_static_ua = -ivdd_static * 1e6
let ivdd_off_ua = -ivdd_off * 1e6
let ivddl_off_ua = -ivddl_off * 1e6
echo "ivdd_static_ua = $&ivdd_static_ua"
echo "ivdd_off_ua = $&ivdd_off_ua"
echo "ivddl_off_ua = $&ivddl_off_ua"

* vctrl disturbance after the step
let vctrl_error = abs(v(vctrl) - 1.5)
meas tran vctrl_peak max vctrl_error from=1u to=4.5u
let vctrl_step_mv = vctrl_peak * 1e3
echo "vctrl_step_mv = $&vctrl_step_mv"

* last sample after the step with vx more than 10 mV from vctrl
* a run that ends unsettled, or that did not start from vctrl at 1.5 V, prints no settle time,
* so that its row fails
let index = vector(length(time))
let outside = (abs(v(xdut.vx) - v(vctrl)) gt 0.01) * (time gt 1e-6)
let last = vecmax(outside * (index + 1))
let start_error = abs(v(vctrl)[0] - 1.5)
if start_error gt 0.01
  echo "vctrl did not start at 1.5 V"
else
  if last = length(time)
    echo "vx has not settled by the end of the run"
  else
    let settle_us = 0
    if last gt 0
      let settle_us = (time[last] - 1e-6) * 1e6
    end
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
