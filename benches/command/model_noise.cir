* cp_bias, cp_core and the gate filters, both sources held on vctrl, range 4, trim 8. the bias stays
* in because its master feeds are part of each gate line
VSUPPLY VDDS 0 {vdd}
RSUPPLY VDDS VDD 1
IREF 0 IREF 50u
VBO VBO 0 {vdd-1}

* static lines as the level shifters drive them
VHIGH HIGH 0 {vdd}
REN HIGH EN 1k
RENB 0 ENB 1k
RRNG2 HIGH RNG2 1k
RRNG1 0 RNG1 1k
RRNG0 0 RNG0 1k
RUP HIGH UP 1k
RUPB 0 UPB 1k
RDN HIGH DN 1k
RDNB 0 DNB 1k
RUPOFF 0 UPOFF 1k
RUPOFFB HIGH UPOFFB 1k
RDNOFF 0 DNOFF 1k
RDNOFFB HIGH DNOFFB 1k
RTRMB3 0 TRMB3 1k
RTRMB2 HIGH TRMB2 1k
RTRMB1 HIGH TRMB1 1k
RTRMB0 HIGH TRMB0 1k

XBIAS IREF IMP IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD 0 cp_bias
XCORE OUT VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0 IMP IMN GPO GNO VBPC VBNC VDD 0 cp_core
XFILTER IMP GPO IMN GNO VX VDD 0 cp_gatefilter

* tester force on vctrl, its current read as a noiseless voltage; vx held at vctrl
VFORCE SMU 0 dc 1.5 ac 1
RFORCE SMU OUT 1m
HSENSE SENSE 0 VFORCE 1
EVX VXS 0 OUT 0 1
RVX VXS VX 10

.control
noise v(SENSE) VFORCE oct 1 @FIRST@ @LAST@ 1
setplot noise1
set filetype=ascii
write @RAW@
.endc
.end
