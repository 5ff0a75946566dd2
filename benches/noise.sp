output current noise, both sources held on vctrl, range 4, trim 8
.include spice/cplf.spice
.param vctrl=1.5

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* clocks held low, both test-mode pins high
Rref 0 REF 50
Rfb 0 FB 50
Vhi HI 0 {vddl}
Rr2 HI RANGE2 1k
Rr1 0 RANGE1 1k
Rr0 0 RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu HI TM_UP 1k
Rtd HI TM_DN 1k

Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf

* tester force on vctrl, its current read as a noiseless voltage
Vsmu SMU 0 dc {vctrl} ac 1
Rsmu SMU VCTRL 1m
Hsense SENSE 0 Vsmu 1

.control
noise v(SENSE) Vsmu lin 1 100k 100k 1
setplot noise1
let noise_pa = onoise_spectrum * 1e12
let up_line_pa = onoise_n.xdut.xfilt.xrp.nr1 * 1e12
let dn_line_pa = onoise_n.xdut.xfilt.xrn.nr1 * 1e12
echo "current_pa = $&noise_pa"
echo "up_gate_resistor_pa = $&up_line_pa"
echo "dn_gate_resistor_pa = $&dn_line_pa"
.endc
.end
