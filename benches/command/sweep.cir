@PINS@

* clocks held low, both sources held on vctrl
Rref 0 REF 50
Rfb 0 FB 50

* tester force on vctrl
VSMU SMU 0 1.5
RSMU SMU VCTRL 10

* a 1 tohm shunt on every node, as in the netcharge bench: without it the point at 0.89 V of one
* mismatch sample at slow (seed 4) found no operating point, where the gate filter's rppd
* resistors left their voltage range in the newton steps; it moves each reading by picoamperes
.options method=gear reltol=1e-4 rshunt=1e12
.control
save i(vsmu)
dc VSMU 0.6 2.4 0.05
let mismatch = 100 * abs(i(vsmu)) / 400u
meas dc mismatch_pct max mismatch
meas dc mismatch_at_0v6 find mismatch at=0.6
meas dc mismatch_at_2v4 find mismatch at=2.4
meas dc mismatch_at_1v5 find mismatch at=1.5
meas dc di_at_1v5 find i(vsmu) at=1.5
.endc
