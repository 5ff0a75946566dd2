* model bench test netlist, device lines as the schematic and the extracted core write them
.subckt cp_core OUT VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0
+ IMP IMN GPO GNO VBPC VBNC VDD VSS
Cw0 DN DNB 5.4617e-16
X4 VSS GNO ns VSS sg13_hv_nmos ad=1.36p as=1.36p l=2u pd=8.68u ps=8.68u w=4u m=64
X5 VSS IMN nmc VSS sg13_hv_nmos ad=1.36p as=1.36p l=2u w=4u m=8
X14 VDD GPO ps VDD sg13_hv_pmos ad=2.72p as=2.72p l=2u w=8u m=56
X19 VDD IMP pmc VDD sg13_hv_pmos l=2u w=8u m=8
.ends cp_core

.subckt cp_bias IREF IMP IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD VSS
Xref R R VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ eight nmos units
Xa2 A2 R VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ 1 iref
Xpo POC PDG VDD VDD sg13_hv_pmos w=8u l=2u
+ m=8 $ continued line
.ends cp_bias

.subckt cp_gatefilter IMP GPO IMN GNO VX VDD VSS
Xrn IMN GNO VSS rppd w=0.5u l=144u
Xcvx VX VSS cap_cmim w=84u l=84u
.ends cp_gatefilter
