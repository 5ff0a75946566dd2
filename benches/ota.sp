ota loop gain, loaded by the core as placed, range 4, trim 8
.param vctrl=1.5

* two whole copies of the macro make a large operating point, which failed by every method at the
* fast corner and 2.4 V with the nand reset of cp_pfd. a 1 tohm shunt on every node lets it converge
* and, at typical, moves the printed offset by 2 uv and the loop figures not at all
.options rshunt=1e12

* the top level with the ota's inverting input brought out
.subckt cplf_open REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VX INN VDD VDDL VSS
Xpfd REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0
+ UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB EN ENB RNG2 RNG1 RNG0 TRMB3 TRMB2 TRMB1 TRMB0
+ VDD VDDL VSS cp_pfd
Xbias IREF IMP IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD VSS cp_bias
Xcore VCTRL VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0
+ IMP IMN GPO GNO VBPC VBNC VDD VSS cp_core
Xfilt IMP GPO IMN GNO VX VDD VSS cp_gatefilter
Xota VCTRL INN VX VBO ENB VDD VSS cp_ota
Xlf VCTRL VSS cp_lf
Xwup UP VSS cparasitic c=25f
Xwupb UPB VSS cparasitic c=25f
Xwdn DN VSS cparasitic c=25f
Xwdnb DNB VSS cparasitic c=25f
Xwvx VX VSS cparasitic c=40f
Xwvc VCTRL VSS cparasitic c=60f
.ends cplf_open

* one copy for voltage injection, one for current injection, both idle with the sources dumped into vx
.subckt copy VX INN VDD
Vddl VDDLS 0 {vddl}
Rddl VDDLS VDDL 1
Iref 0 IREF 50u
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
Rtu 0 TM_UP 1k
Rtd 0 TM_DN 1k
Vsmu SMU 0 {vctrl}
Rsmu SMU VCTRL 1k
Xdut REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VX INN VDD VDDL 0 cplf_open
.ends copy

Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Xv VXV INNV VDD copy
Vprobe_v INNV VXV dc 0 ac 1
Xi VXI INNI VDD copy
Vprobe_i INNI VXI dc 0
Iprobe_i 0 INNI dc 0 ac 1

.control
op
let offset_mv = 1000 * (v(vxv) - v(xv.vctrl))
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
ac dec 50 10k 1g
let tv = -v(vxv) / v(innv)
let ti = i(Vprobe_i) / (1 - i(Vprobe_i))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

* the loop gain falls monotonically, so the points above 1 count up to the crossing
let above = loop_mag gt 1
let upper = floor(mean(above) * length(above) + 0.5)
let lower = upper - 1
let f_lower = real(frequency[$&lower])
let f_upper = real(frequency[$&upper])
let fraction = log10(loop_mag[$&lower]) / (log10(loop_mag[$&lower]) - log10(loop_mag[$&upper]))
let ugf_mhz = 1e-6 * 10^(log10(f_lower) + fraction * (log10(f_upper) - log10(f_lower)))
let phase_ugf = loop_phase[$&lower] + fraction * (loop_phase[$&upper] - loop_phase[$&lower])
let margin = 180 + phase_ugf
let dc_gain_db = 20 * log10(loop_mag[0])
echo "phase_margin_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"
.endc
.end
