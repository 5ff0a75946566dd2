* cp_pfd alone at zero phase error, range 4, trim 8, outputs loaded as the core's steering gates
VSUPPLY VDDS 0 {vdd}
RSUPPLY VDDS VDD 1
VSUPPLYL VDDLS 0 {vddl}
RSUPPLYL VDDLS VDDL 1

* one clock shape into both inputs through 50 ohm
.param tref={1/16.368e6}
VREFS REFS 0 PULSE(0 {vddl} @FIRST@ 100p 100p {tref/2-100p} {tref})
RREF REFS REF 50
VFBS FBS 0 PULSE(0 {vddl} @FIRST@ 100p 100p {tref/2-100p} {tref})
RFB FBS FB 50

* static pins through 1 kohm
VHIGH HIGH 0 {vddl}
RRANGE2 HIGH RANGE2 1k
RRANGE1 0 RANGE1 1k
RRANGE0 0 RANGE0 1k
RTRIM3 HIGH TRIM3 1k
RTRIM2 0 TRIM2 1k
RTRIM1 0 TRIM1 1k
RTRIM0 0 TRIM0 1k
RTM_UP 0 TM_UP 1k
RTM_DN 0 TM_DN 1k

XPFD REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0
+ UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB EN ENB RNG2 RNG1 RNG0 TRMB3 TRMB2 TRMB1 TRMB0
+ VDD VDDL 0 cp_pfd

* loads, as the block bench of cp_pfd takes them
CUP UP 0 40f
CUPB UPB 0 40f
CDN DN 0 39f
CDNB DNB 0 39f
CUPOFF UPOFF 0 30f
CUPOFFB UPOFFB 0 30f
CDNOFF DNOFF 0 30f
CDNOFFB DNOFFB 0 30f
CEN EN 0 30f
CENB ENB 0 30f

.csparam vdd_level={vdd}
.options method=gear reltol=1e-5
.control
save v(up) v(upb) v(dn) v(dnb)
tran 10p @STOP@ 0 100p
let middle = 0.5 * vdd_level
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* pulse @PULSE@ of each line at half swing
meas tran up_on when v(up)=$&middle rise=@PULSE@
meas tran up_off when v(up)=$&middle fall=@PULSE@
meas tran upb_on when v(upb)=$&middle fall=@PULSE@
meas tran upb_off when v(upb)=$&middle rise=@PULSE@
meas tran dn_on when v(dn)=$&middle rise=@PULSE@
meas tran dn_off when v(dn)=$&middle fall=@PULSE@
meas tran dnb_on when v(dnb)=$&middle fall=@PULSE@
meas tran dnb_off when v(dnb)=$&middle rise=@PULSE@

* full-current overlap, every line within 10 % of its rail
meas tran up_full when v(up)=$&high rise=@PULSE@
meas tran upb_full when v(upb)=$&low fall=@PULSE@
meas tran dn_full when v(dn)=$&high rise=@PULSE@
meas tran dnb_full when v(dnb)=$&low fall=@PULSE@
meas tran up_part when v(up)=$&high fall=@PULSE@
meas tran upb_part when v(upb)=$&low rise=@PULSE@
meas tran dn_part when v(dn)=$&high fall=@PULSE@
meas tran dnb_part when v(dnb)=$&low rise=@PULSE@

* edges, 10 to 90 %
meas tran up_rise trig v(up) val=$&low rise=@PULSE@ targ v(up) val=$&high rise=@PULSE@
meas tran up_fall trig v(up) val=$&high fall=@PULSE@ targ v(up) val=$&low fall=@PULSE@
meas tran dn_rise trig v(dn) val=$&low rise=@PULSE@ targ v(dn) val=$&high rise=@PULSE@
meas tran dn_fall trig v(dn) val=$&high fall=@PULSE@ targ v(dn) val=$&low fall=@PULSE@

* times from the clocks' edge and widths in ps, so that the echo keeps sub-picosecond digits
let edge = @EDGE@
foreach name up_on up_off upb_on upb_off dn_on dn_off dnb_on dnb_off up_full upb_full dn_full dnb_full up_part upb_part dn_part dnb_part
  let value = ($name - edge) * 1e12
  echo "{$name}_ps = $&value"
end
foreach name up_rise up_fall dn_rise dn_fall
  let value = $name * 1e12
  echo "{$name}_ps = $&value"
end
.endc
.end
