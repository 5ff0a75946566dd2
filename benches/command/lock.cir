@PINS@
.include @BENCHES@/vco_model.spice

* reference clock, first edge with the vco's at 10 ns
.param tref={1/16.368e6}
VREFS REFS 0 PULSE(0 {vddl} 9.95n 100p 100p {tref/2-100p} {tref})
Rref REFS REF 50
Xvco VCTRL FB 0 vco_model vddl={vddl} t_first=@FB_FIRST@

* both filter capacitors and the dump node off lock
.ic v(VCTRL)=@VSTART@ v(xdut.xlf.lfz)=0 v(xdut.vx)=@VSTART@

.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl)
* pump.bench runs the transient (50 ps print step, 200 ps maximum step) and pauses it every quarter
* microsecond from 4 us on, to end it once the loop has held lock
.endc
