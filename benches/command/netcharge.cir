@PINS@

* one clock into both inputs, zero phase error
.param tref={1/16.368e6}
VREFS REFS 0 PULSE(0 {vddl} 10n 100p 100p {tref/2-100p} {tref})
Rref REFS REF 50
VFBS FBS 0 PULSE(0 {vddl} 10n 100p 100p {tref/2-100p} {tref})
Rfb FBS FB 50
Xload VCTRL 0 cap_cmim w=36.5u l=36.5u $ vco varactor
.ic v(VCTRL)=1.5 v(xdut.xlf.lfz)=0 v(xdut.vx)=1.5

* a 1 tohm shunt on every node gives the operating point a path where the initial conditions leave
* nodes held only by off devices (one mismatch sample at slow failed without it)
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(vctrl) v(xdut.vx) @c.xdut.xlf.xc1.c1[i] @c.xdut.xlf.xc2.c1[i] @c.xload.c1[i]
tran 50p @TSTOP@ 0 1n
meas tran q1 integ @c.xdut.xlf.xc1.c1[i] from=@TFROM@ to=@TTO@
meas tran q2 integ @c.xdut.xlf.xc2.c1[i] from=@TFROM@ to=@TTO@
meas tran q3 integ @c.xload.c1[i] from=@TFROM@ to=@TTO@
let vx_offset = v(xdut.vx) - v(vctrl)
meas tran vx_mean avg vx_offset from=@TFROM@ to=@TTO@
meas tran vctrl_start find v(vctrl) at=@TFROM@
meas tran vctrl_end find v(vctrl) at=@TTO@
let charge_total = q1 + q2 + q3
echo "charge_total = $&charge_total"
.endc
