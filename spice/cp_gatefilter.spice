* cp_gatefilter
.subckt cp_gatefilter IMP GPO IMN GNO VX VDD VSS

* up gate filter
Xrp IMP GPO VDD rppd w=0.5u l=144u $ 75 kohm, tau 12 us with the line capacitance
Xcpm VDD GPO VDD VDD sg13_hv_pmos w=10u l=10u m=300 $ 129 pF mos capacitance, inverted, in 10 um squares that the model covers
Xcpc GPO VDD cap_cmim w=100u l=100u m=2 $ 30 pF mim over the mos capacitor

* dn gate filter
Xrn IMN GNO VSS rppd w=0.5u l=144u
Xcnm VSS GNO VSS VSS sg13_hv_nmos w=10u l=10u m=300 $ 119 pF mos capacitance, 10 um squares
Xcnc GNO VSS cap_cmim w=100u l=100u m=2

* dump node decoupling
Xcvx VX VSS cap_cmim w=84u l=84u $ 10.6 pF, over 30 times a steering node

.ends cp_gatefilter
