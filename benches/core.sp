drawn pump core alone, range 4, trim 8, both sources on into out
.include spice/cp_bias.spice
.include spice/cp_gatefilter.spice
.param vset=1.5

* supply, reference and bias at range 4
Vdd VDD 0 {vdd}
Iref 0 IREF 50u
Xbias IREF IMP IMN VBPC VBNC VBO VDD 0 VDD 0 0 VDD 0 cp_bias
Xfilt IMP GPO IMN GNO VX VDD 0 cp_gatefilter

* up and dn steered to out, cascode gates enabled
Vup UP 0 {vdd}
Vupb UPB 0 0
Vdn DN 0 {vdd}
Vdnb DNB 0 0

* trim 8: only the 8-unit leg switched in
Xcore OUT VX UP UPB DN DNB 0 VDD 0 VDD 0 VDD VDD VDD IMP IMN GPO GNO VBPC VBNC VDD 0 cp_core

* out forced and swept, vx held at the same voltage
Vout OUT 0 {vset}
Evx VX 0 OUT 0 1

* test currents into the steering nodes, read at 100 GHz, where each node is a capacitor
Isu 0 xcore.su dc 0 ac 0
Isd 0 xcore.sd dc 0 ac 0

.control
save i(vout) i(evx) v(vdd) v(xcore.su) v(xcore.sd)
dc Vout 0.6 2.4 0.02
let mismatch = 100 * abs(i(vout)) / 400u
meas dc mismatch_pct max mismatch
* dn steered to vx, so that out carries iup alone and vx idn
let vdd_now = v(vdd)[0]
alter vdn dc=0
alter vdnb dc=$&vdd_now
op
let iup_ua = i(vout) * 1e6
let idn_ua = -i(evx) * 1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
alter isu ac=1
ac lin 1 100g 100g
let su_ff = imag(1 / v(xcore.su)) / (2 * pi * 100g) * 1e15
echo "su_ff = $&su_ff"
alter isu ac=0
alter isd ac=1
ac lin 1 100g 100g
let sd_ff = imag(1 / v(xcore.sd)) / (2 * pi * 100g) * 1e15
echo "sd_ff = $&sd_ff"
.endc
.end
