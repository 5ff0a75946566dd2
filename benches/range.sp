pump current against range code, up-only and dn-only, trim 8
.include spice/cplf.spice
.options method=gear maxord=1 reltol=1e-4

* supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u

* clocks held low
Rref 0 REF 50
Rfb 0 FB 50

* codes 1, 4 and 7 in 85 us segments, up-only and dn-only in turn
* segment order: 1 up, 1 dn, 4 dn, 4 up, 7 up, 7 dn
Vr0 R0S 0 PWL(0 {vddl} 170u {vddl} 170.002u 0 340u 0 340.002u {vddl})
Vr1 R1S 0 PWL(0 0 340u 0 340.002u {vddl})
Vr2 R2S 0 PWL(0 0 170u 0 170.002u {vddl})
Vtu TMUS 0 PWL(0 {vddl} 85u {vddl} 85.002u 0 255u 0 255.002u {vddl} 425u {vddl} 425.002u 0)
Vtd TMDS 0 PWL(0 0 85u 0 85.002u {vddl} 255u {vddl} 255.002u 0 425u 0 425.002u {vddl})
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
* each reading is the last 5 us of its segment, 80 us after the change, five gate-line
* time constants at the slow corner. the mode latches in cp_pfd flip at every change, and
* longer maximum steps stalled there. second-order gear still stalled at the change to
* up-only at 105 c and 3.0 v, so the readings, which are dc levels, use first order
save i(vsmu)
tran 1u 510u 0 10n
meas tran i_up_1 avg i(vsmu) from=80u to=85u
meas tran i_dn_1 avg i(vsmu) from=165u to=170u
meas tran i_dn_4 avg i(vsmu) from=250u to=255u
meas tran i_up_4 avg i(vsmu) from=335u to=340u
meas tran i_up_7 avg i(vsmu) from=420u to=425u
meas tran i_dn_7 avg i(vsmu) from=505u to=510u

let iup_1_ua = abs(i_up_1) * 1e6
let idn_1_ua = abs(i_dn_1) * 1e6
let iup_4_ua = abs(i_up_4) * 1e6
let idn_4_ua = abs(i_dn_4) * 1e6
let iup_7_ua = abs(i_up_7) * 1e6
let idn_7_ua = abs(i_dn_7) * 1e6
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
