up and dn master currents that the drawn bias sets in the drawn core, range codes 1, 4 and 7
.include spice/cp_bias.spice
.include spice/cp_core.spice

* supply and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Iref 0 IREF 50u

* static lines as the level shifters of cp_pfd drive them, a vdd level through 1 kohm that
* follows HIGH through a gain of 1 or 0, set for each code below
Vhigh HIGH 0 {vdd}
Een ENS 0 HIGH 0 1
Eenb ENBS 0 HIGH 0 0
Er2 R2S 0 HIGH 0 0
Er1 R1S 0 HIGH 0 0
Er0 R0S 0 HIGH 0 1
Ren ENS EN 1k
Renb ENBS ENB 1k
Rr2 R2S RNG2 1k
Rr1 R1S RNG1 1k
Rr0 R0S RNG0 1k

* the masters' currents are read in the pins between bias and core
Xbias IREF BIAS_IMP BIAS_IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD 0 cp_bias
Vimp BIAS_IMP IMP 0
Vimn BIAS_IMN IMN 0

* ota bias pin held at the level of the ota's diode
Vvbo VBO 0 {vdd-1}

* core as in normal operation, both sources steered to out, trim 8. the output gate lines sit on
* the master gates, where the gate filters hold them at dc
Vup UP 0 {vdd}
Vupb UPB 0 0
Vdn DN 0 {vdd}
Vdnb DNB 0 0
Xcore OUT VX UP UPB DN DNB 0 VDD 0 VDD 0 VDD VDD VDD IMP IMN IMP IMN VBPC VBNC VDD 0 cp_core
Vout OUT 0 1.5
Evx VX 0 OUT 0 1

.control
* each op makes a plot of its own, so the readings are kept as variables
op
let reading = -i(vimp)
set i_up_1 = $&reading
let reading = i(vimn)
set i_dn_1 = $&reading
alter er0 gain = 0
alter er2 gain = 1
op
let reading = -i(vimp)
set i_up_4 = $&reading
let reading = i(vimn)
set i_dn_4 = $&reading
alter er0 gain = 1
alter er1 gain = 1
op
let reading = -i(vimp)
set i_up_7 = $&reading
let reading = i(vimn)
set i_dn_7 = $&reading

let iup_1_ua = $i_up_1 * 1e6
let idn_1_ua = $i_dn_1 * 1e6
let iup_4_ua = $i_up_4 * 1e6
let idn_4_ua = $i_dn_4 * 1e6
let iup_7_ua = $i_up_7 * 1e6
let idn_7_ua = $i_dn_7 * 1e6
echo "iup_1_ua = $&iup_1_ua"
echo "idn_1_ua = $&idn_1_ua"
echo "iup_4_ua = $&iup_4_ua"
echo "idn_4_ua = $&idn_4_ua"
echo "iup_7_ua = $&iup_7_ua"
echo "idn_7_ua = $&idn_7_ua"

* largest error against 12.5 uA a code
let currents = vector(6)
let currents[0] = iup_1_ua / 12.5
let currents[1] = idn_1_ua / 12.5
let currents[2] = iup_4_ua / 50
let currents[3] = idn_4_ua / 50
let currents[4] = iup_7_ua / 87.5
let currents[5] = idn_7_ua / 87.5
let errors = 100 * abs(currents - 1)
let error_pct = vecmax(errors)
echo "error_pct = $&error_pct"
.endc
.end
