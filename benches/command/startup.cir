@RAMP@

* clocks held low
Rref 0 REF 50
Rfb 0 FB 50

* tester force on vctrl, ramped with the supplies
* released at 1.5 V with vdd at 0 V, the filter discharged through the pmos drain junctions and
* the run measured vx against a vctrl of about 60 mV, below the pump's range
VSMU SMU 0 PWL(0 0 10u 1.5)
RSMU SMU VCTRL 10

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(vctrl) v(xdut.vx)
tran 5n 150u 0 5n
wrdata @TRACE@ i(vdd) v(vctrl) v(xdut.vx)
.endc
