supply current, locked at typical, range 4, trim 8
.include spice/cplf.spice
.include benches/vco_model.spice
.param fref=16.368e6 tref={1/fref}
.options method=gear reltol=1e-3

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* reference clock
Vref REFS 0 PULSE(0 {vddl} 9.95n 100p 100p {tref/2-100p} {tref})
Rref REFS REF 50

* control pins, range 4, trim 8, normal mode
Vhi HI 0 {vddl}
Rr2 HI RANGE2 1k
Rr1 0 RANGE1 1k
Rr0 0 RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu 0 TM_UP 1k
Rtd 0 TM_DN 1k

Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf
Xvco VCTRL FB 0 vco_model vddl={vddl}
.ic v(VCTRL)=1.5 v(xdut.xlf.lfz)=0 v(xdut.vx)=1.5

.control
save i(vdd) i(vddl) v(vctrl)
* sixteen reference periods from 1.5 us; a scratch run at typ read 0.07 % more vdd current and 1 % more
* vddl current over 2 to 4 us
tran 50p 2.5u 0 200p
meas tran ivdd avg i(vdd) from=1.5u to=2.5u
meas tran ivddl avg i(vddl) from=1.5u to=2.5u
meas tran vctrl_end find v(vctrl) at=2.5u
let ivdd_ma = -ivdd * 1e3
let ivddl_ua = -ivddl * 1e6
echo "ivdd_ma = $&ivdd_ma"
echo "ivddl_ua = $&ivddl_ua"
echo "vctrl_v = $&vctrl_end"
.endc
.end
