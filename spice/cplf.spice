* cplf
.subckt cplf REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VCTRL VDD VDDL VSS
Xpfd REF FB TM_UP TM_DN RANGE2 RANGE1 RANGE0 TRIM3 TRIM2 TRIM1 TRIM0
+ UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB EN ENB RNG2 RNG1 RNG0 TRMB3 TRMB2 TRMB1 TRMB0
+ VDD VDDL VSS cp_pfd
Xbias IREF IMP IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD VSS cp_bias
Xcore VCTRL VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0
+ IMP IMN GPO GNO VBPC VBNC VDD VSS cp_core
Xfilt IMP GPO IMN GNO VX VDD VSS cp_gatefilter
Xota VCTRL VX VX VBO ENB VDD VSS cp_ota
Xlf VCTRL VSS cp_lf

* wire estimates between blocks
Xwup UP VSS cparasitic c=25f
Xwupb UPB VSS cparasitic c=25f
Xwdn DN VSS cparasitic c=25f
Xwdnb DNB VSS cparasitic c=25f
Xwvx VX VSS cparasitic c=40f
Xwvc VCTRL VSS cparasitic c=60f
Xwimp IMP VSS cparasitic c=20f
Xwimn IMN VSS cparasitic c=20f
Xwvbp VBPC VSS cparasitic c=20f
Xwvbn VBNC VSS cparasitic c=20f
Xwvbo VBO VSS cparasitic c=20f
Xwgp GPO VSS cparasitic c=50f
Xwgn GNO VSS cparasitic c=50f
.ends cplf
