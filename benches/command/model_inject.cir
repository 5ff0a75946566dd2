* cp_core and its gate filters switched by bench pulses of equal width, range 4 masters from the bench
VSUPPLY VDDS 0 {vdd}
RSUPPLY VDDS VDD 1
IUP IMP 0 @IUP@
IDN 0 IMN @IDN@

* cascode bias lines through the output impedance of cp_bias, because the switching edges kick
* the cascode gates and a stiff source would hold them still
VVBPC VBPCS 0 @VBPC@
RVBPC VBPCS VBPC @VBPC_R@
CVBPC VBPC 0 @VBPC_C@
VVBNC VBNCS 0 @VBNC@
RVBNC VBNCS VBNC @VBNC_R@
CVBNC VBNC 0 @VBNC_C@

* fast steps through the output resistance of the shifters in cp_pfd, and the top cell's wire estimates
.param tref={1/16.368e6}
VUPS UPS 0 PULSE(0 {vdd} @START@ @STEP@ @STEP@ @FLAT@ {tref})
VUPBS UPBS 0 PULSE({vdd} 0 @START@ @STEP@ @STEP@ @FLAT@ {tref})
VDNS DNS 0 PULSE(0 {vdd} @START@ @STEP@ @STEP@ @FLAT@ {tref})
VDNBS DNBS 0 PULSE({vdd} 0 @START@ @STEP@ @STEP@ @FLAT@ {tref})
RUP UPS UP @DRIVE_R@
RUPB UPBS UPB @DRIVE_R@
RDN DNS DN @DRIVE_R@
RDNB DNBS DNB @DRIVE_R@
XWUP UP 0 cparasitic c=25f
XWUPB UPB 0 cparasitic c=25f
XWDN DN 0 cparasitic c=25f
XWDNB DNB 0 cparasitic c=25f

* both sources enabled, trim lines at the model's code
VHIGH HIGH 0 {vdd}
RUPOFF 0 UPOFF 1k
RUPOFFB HIGH UPOFFB 1k
RDNOFF 0 DNOFF 1k
RDNOFFB HIGH DNOFFB 1k
RTRMB3 @TRMB3@ TRMB3 1k
RTRMB2 @TRMB2@ TRMB2 1k
RTRMB1 @TRMB1@ TRMB1 1k
RTRMB0 @TRMB0@ TRMB0 1k

XCORE OUT VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0 IMP IMN GPO GNO VBPC VBNC VDD 0 cp_core
XFILTER IMP GPO IMN GNO VX VDD 0 cp_gatefilter

* vctrl on a bench capacitor, whose voltage change gives the charge; vx held on vctrl so that no
* steering-node step enters it
CHOLD OUT 0 @HOLD@
.ic v(OUT)=1.5
EVX VXS 0 OUT 0 1
RVX VXS VX 10

.options method=gear reltol=1e-4
.control
save v(out)
tran 10p @STOP@ 0 20p
meas tran vctrl_from find v(out) at=@FROM@
meas tran vctrl_to find v(out) at=@TO@
.endc
.end
