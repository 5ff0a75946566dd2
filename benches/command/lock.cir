@PINS@
.include @BENCHES@/vco_model.spice

* reference clock, first edge with the vco's at 10 ns
.param tref={1/16.368e6}
VREFS REFS 0 PULSE(0 {vddl} 9.95n 100p 100p {tref/2-100p} {tref})
Rref REFS REF 50
Xvco VCTRL FB 0 vco_model vddl={vddl} t_first=@FB_FIRST@

* both filter capacitors and the dump node off lock
.ic v(VCTRL)=@VSTART@ v(xdut.xlf.lfz)=0 v(xdut.vx)=@VSTART@

* a switch also holds vctrl at the start through the operating point and opens at 1 ns. where the
* operating point fails, as it did at the slow corner, ngspice's transient fallback drops every
* initial condition and the run started from 4 mV
Vstart START 0 @VSTART@
Vhold HOLD 0 PWL(0 1 1n 1 2n 0)
Shold START VCTRL HOLD 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* at the slow corner the first direct iteration of the operating point leads gmin and source
* stepping astray, and the transient fallback leaves the gate lines 0.27 V from their level
.options method=gear reltol=1e-3 noopiter
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl)
* pump.bench runs the transient (50 ps print step, 200 ps maximum step) and pauses it every quarter
* microsecond from 4 us on, to end it once the loop has held lock
.endc
