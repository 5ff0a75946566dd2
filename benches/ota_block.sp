cp_ota loop gain in unity gain, vx loaded by the core and its decoupling as placed, range 4, trim 8
.param vctrl=1.5

* the ota with its inverting input brought out, and the blocks on vctrl and vx
.subckt ota_loaded VCTRL VX INN VDD VSS
Iref VSS IREF 50u
Xbias IREF IMP IMN VBPC VBNC VBO VDD VSS VDD VSS VSS VDD VSS cp_bias
Xcore VCTRL VX VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VDD VDD
+ IMP IMN GPO GNO VBPC VBNC VDD VSS cp_core
Xfilt IMP GPO IMN GNO VX VDD VSS cp_gatefilter
Xota VCTRL INN VX VBO VSS VDD VSS cp_ota
Xlf VCTRL VSS cp_lf

* wire estimates between blocks, as in cplf
Xwvx VX VSS cparasitic c=40f
Xwvc VCTRL VSS cparasitic c=60f
Xwvbo VBO VSS cparasitic c=20f
.ends ota_loaded

* both steering pairs dump into vx, and the tester holds vctrl through 1 kohm
.subckt copy VX INN VCTRL VDD
Vsmu SMU 0 {vctrl}
Rsmu SMU VCTRL 1k
Xdut VCTRL VX INN VDD 0 ota_loaded
.ends copy

* one copy for voltage injection, one for current injection
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Xv VXV INNV VCV VDD copy
Vprobe_v INNV VXV dc 0 ac 1
Xi VXI INNI VCI VDD copy
Vprobe_i INNI VXI dc 0
Iprobe_i 0 INNI dc 0 ac 1

.control
op
let offset_mv = 1000 * (v(vxv) - v(vcv))
echo "offset_mv = $&offset_mv"
ac dec 50 1 1g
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
