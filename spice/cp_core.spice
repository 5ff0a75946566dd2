* cp_core
.subckt cp_core OUT VX UP UPB DN DNB UPOFF UPOFFB DNOFF DNOFFB TRMB3 TRMB2 TRMB1 TRMB0
+ IMP IMN GPO GNO VBPC VBNC VDD VSS

* up master
Xpm PMC IMP VDD VDD sg13_hv_pmos w=8u l=2u m=8 $ 8 units, 50 uA at code 4, same unit as the source
Xpmc IMP VBPC PMC VDD sg13_hv_pmos w=8u l=0.5u m=8 $ wide-swing diode, vds equal to the source's

* up source, 56 fixed units and trim legs of 1, 2, 4 and 8 units
Xpf PS GPO VDD VDD sg13_hv_pmos w=8u l=2u m=56 $ 56/64 of nominal
Xpt0 PT0 GPO VDD VDD sg13_hv_pmos w=8u l=2u m=1 $ 1/64 step, 1.5625 %
Xpt1 PT1 GPO VDD VDD sg13_hv_pmos w=8u l=2u m=2
Xpt2 PT2 GPO VDD VDD sg13_hv_pmos w=8u l=2u m=4
Xpt3 PT3 GPO VDD VDD sg13_hv_pmos w=8u l=2u m=8
Xst0 PS TRMB0 PT0 VDD sg13_hv_pmos w=2u l=0.4u m=1 $ one switch unit a leg unit, drop under 10 mV
Xst1 PS TRMB1 PT1 VDD sg13_hv_pmos w=2u l=0.4u m=2
Xst2 PS TRMB2 PT2 VDD sg13_hv_pmos w=2u l=0.4u m=4
Xst3 PS TRMB3 PT3 VDD sg13_hv_pmos w=2u l=0.4u m=8

* up cascode and its gate switch
Xpc SU CGP PS VDD sg13_hv_pmos w=8u l=0.5u m=64 $ master cascode density at code 4
Xpcp CGP UPOFF VBPC VDD sg13_hv_pmos w=1u l=0.5u
Xpcu CGP UPOFFB VDD VDD sg13_hv_pmos w=1u l=0.5u $ dn-only mode turns the source off here

* up steering
Xsuo OUT UPB SU VDD sg13_hv_pmos w=20u l=0.4u $ 0.16 v drop at 105 c and 3.0 v on the slow pmos, against 0.31 v at w=10u
Xsux VX UP SU VDD sg13_hv_pmos w=20u l=0.4u

* dn master
Xnm NMC IMN VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ 8 units, 50 uA at code 4
Xnmc IMN VBNC NMC VSS sg13_hv_nmos w=4u l=0.5u m=8

* dn sink
Xns NS GNO VSS VSS sg13_hv_nmos w=4u l=2u m=64 $ 8 times the master

* dn cascode and its gate switch
Xnc SD CGN NS VSS sg13_hv_nmos w=4u l=0.5u m=64
Xncp CGN DNOFFB VBNC VSS sg13_hv_nmos w=1u l=0.5u
Xncd CGN DNOFF VSS VSS sg13_hv_nmos w=1u l=0.5u $ up-only mode turns the sink off here

* dn steering
Xsdo OUT DN SD VSS sg13_hv_nmos w=10u l=0.45u $ keeps the dn headroom at 0.6 v on the slow nmos at 105 c
Xsdx VX DNB SD VSS sg13_hv_nmos w=10u l=0.45u

.ends cp_core
