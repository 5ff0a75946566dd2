pump current against range code, up-only and dn-only, trim 8
.include spice/cplf.spice

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* clocks held low
Rref 0 REF 50
Rfb 0 FB 50

* range and mode pins follow HI through unity or zero gain, set for each reading below
Er0 R0S 0 HI 0 1
Er1 R1S 0 HI 0 0
Er2 R2S 0 HI 0 0
Etu TMUS 0 HI 0 1
Etd TMDS 0 HI 0 0
Vhi HI 0 {vddl}
Rr2 R2S RANGE2 1k
Rr1 R1S RANGE1 1k
Rr0 R0S RANGE0 1k
Rt3 HI TRIM3 1k
Rt2 0 TRIM2 1k
Rt1 0 TRIM1 1k
Rt0 0 TRIM0 1k
Rtu TMUS TM_UP 1k
Rtd TMDS TM_DN 1k

Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL 0 cplf

* tester force on vctrl
Vsmu SMU 0 1.5
Rsmu SMU VCTRL 10

.control
* each reading is an operating point, the dc level that the pump settles to; the gate-line
* filters set only how long that takes. the test modes hold the pump switches on or off
* whatever state the flip-flops of cp_pfd take (an op ignores their .ic), so each reading has one state.
* a transient of 85 us a reading took 3 to 6 minutes a corner and stalled at 105 c, 3.0 v.
* each op makes a plot of its own, so the readings are kept as variables
op
let reading = i(vsmu)
set i_up_1 = $&reading
alter etu gain = 0
alter etd gain = 1
op
let reading = i(vsmu)
set i_dn_1 = $&reading
alter er0 gain = 0
alter er2 gain = 1
op
let reading = i(vsmu)
set i_dn_4 = $&reading
alter etu gain = 1
alter etd gain = 0
op
let reading = i(vsmu)
set i_up_4 = $&reading
alter er0 gain = 1
alter er1 gain = 1
op
let reading = i(vsmu)
set i_up_7 = $&reading
alter etu gain = 0
alter etd gain = 1
op
let reading = i(vsmu)
set i_dn_7 = $&reading

let iup_1_ua = abs($i_up_1) * 1e6
let idn_1_ua = abs($i_dn_1) * 1e6
let iup_4_ua = abs($i_up_4) * 1e6
let idn_4_ua = abs($i_dn_4) * 1e6
let iup_7_ua = abs($i_up_7) * 1e6
let idn_7_ua = abs($i_dn_7) * 1e6
echo "iup_1_ua = $&iup_1_ua"
echo "idn_1_ua = $&idn_1_ua"
echo "iup_4_ua = $&iup_4_ua"
echo "idn_4_ua = $&idn_4_ua"
echo "iup_7_ua = $&iup_7_ua"
echo "idn_7_ua = $&idn_7_ua"

* largest error against 100 uA a code
let currents = vector(6)
let currents[0] = iup_1_ua / 100
let currents[1] = idn_1_ua / 100
let currents[2] = iup_4_ua / 400
let currents[3] = idn_4_ua / 400
let currents[4] = iup_7_ua / 700
let currents[5] = idn_7_ua / 700
let errors = 100 * abs(currents - 1)
let error_pct = vecmax(errors)
echo "error_pct = $&error_pct"
.endc
.end
