* cp_bias
.subckt cp_bias IREF IMP IMN VBPC VBNC VBO EN ENB RNG2 RNG1 RNG0 VDD VSS

* reference
* IREF sits one cascode gate-source voltage above the diode at R and is the gate bias of every
* coded cascode, so each leg's drain sits at the diode's voltage at every code
Xrc IREF IREF R VSS sg13_hv_nmos w=4u l=0.5u m=8 $ one cascode unit per 6.25 uA, as every coded cascode
Xref R R VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ eight nmos units, 6.25 uA each at 50 uA

* cascode gates of the coded legs
* a leg is switched at its cascode gate, between IREF and VSS, so no switch carries leg current
Xi0p RB0 RNG0 VDD VDD sg13_hv_pmos w=1u l=0.5u $ static inverter, loaded by two gates
Xi0n RB0 RNG0 VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xi0p
Xg0p G0 RB0 IREF VDD sg13_hv_pmos w=1u l=0.5u $ no dc current, pmos because an nmos cannot pass IREF at 3.0 V
Xg0n G0 RB0 VSS VSS sg13_hv_nmos w=1u l=0.5u $ carries no dc current
Xi1p RB1 RNG1 VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xi0p
Xi1n RB1 RNG1 VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xi0p
Xg1p G1 RB1 IREF VDD sg13_hv_pmos w=1u l=0.5u $ as xg0p
Xg1n G1 RB1 VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xg0n
Xi2p RB2 RNG2 VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xi0p
Xi2n RB2 RNG2 VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xi0p
Xg2p G2 RB2 IREF VDD sg13_hv_pmos w=1u l=0.5u $ as xg0p
Xg2n G2 RB2 VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xg0n

* up master feed, set a
Xa0 A0 R VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ 0.25 iref
Xa1 A1 R VSS VSS sg13_hv_nmos w=4u l=2u m=4 $ 0.5 iref
Xa2 A2 R VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ 1 iref
Xca0 IMP G0 A0 VSS sg13_hv_nmos w=4u l=0.5u m=2 $ units as xa0, the density of xrc
Xca1 IMP G1 A1 VSS sg13_hv_nmos w=4u l=0.5u m=4 $ units as xa1, the density of xrc
Xca2 IMP G2 A2 VSS sg13_hv_nmos w=4u l=0.5u m=8 $ units as xa2, the density of xrc

* dn master feed, set b
Xb0 B0 R VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ as xa0
Xb1 B1 R VSS VSS sg13_hv_nmos w=4u l=2u m=4 $ as xa1
Xb2 B2 R VSS VSS sg13_hv_nmos w=4u l=2u m=8 $ as xa2
Xcb0 PDG G0 B0 VSS sg13_hv_nmos w=4u l=0.5u m=2 $ as xca0
Xcb1 PDG G1 B1 VSS sg13_hv_nmos w=4u l=0.5u m=4 $ as xca1
Xcb2 PDG G2 B2 VSS sg13_hv_nmos w=4u l=0.5u m=8 $ as xca2

* pmos turn for the dn master
Xpd PDC PDG VDD VDD sg13_hv_pmos w=8u l=2u m=8 $ same unit and density as the core pmos master
Xpdc PDG VBPC PDC VDD sg13_hv_pmos w=8u l=0.5u m=8 $ wide-swing diode, drain sits at the cascode drain
Xpo POC PDG VDD VDD sg13_hv_pmos w=8u l=2u m=8 $ separate instance, must match xpd
Xpoc IMN VBPC POC VDD sg13_hv_pmos w=8u l=0.5u m=8 $ as xpdc

* cascode bias, set c at half current
Xc0 C0 R VSS VSS sg13_hv_nmos w=4u l=2u m=1 $ 0.125 iref per range lsb
Xc1 C1 R VSS VSS sg13_hv_nmos w=4u l=2u m=2 $ as xc0
Xc2 C2 R VSS VSS sg13_hv_nmos w=4u l=2u m=4 $ as xc0
Xsc0 VBPC RNG0 C0 VSS sg13_hv_nmos w=2u l=0.5u $ switch, 1 um a unit of its leg
Xsc1 VBPC RNG1 C1 VSS sg13_hv_nmos w=4u l=0.5u $ as xsc0
Xsc2 VBPC RNG2 C2 VSS sg13_hv_nmos w=8u l=0.5u $ as xsc0
Xgp VBPC VBPC VDD VDD sg13_hv_pmos w=8u l=2u m=1 $ four times the unit density, about 2 vov below vdd
Xgm VBNC VBPC VDD VDD sg13_hv_pmos w=8u l=2u m=1 $ copies set c into the nmos generator
Xgn VBNC VBNC VSS VSS sg13_hv_nmos w=4u l=2u m=1 $ four times the unit density

* ota bias
Xo OB R VSS VSS sg13_hv_nmos w=12.8u l=2u $ 20 uA from 50 uA
Xso VBO EN OB VSS sg13_hv_nmos w=4u l=0.5u $ switch, drop small against the ota's diode

* power-down clamps
* the pmos clamps are gated from a local inverter, as in cp_ota
Xen_p ENL ENB VDD VDD sg13_hv_pmos w=1u l=0.5u $ drives only clamp gates
Xen_n ENL ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xen_p
Xpvbp VBPC ENL VDD VDD sg13_hv_pmos w=1u l=0.5u $ minimum clamp, moves no current when off
Xpvbn VBNC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xpvbp
Xppdg PDG ENL VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xpvbp
Xppdc PDC ENL VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xpvbp
Xppoc POC ENL VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xpvbp
Xpvbo VBO ENL VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xpvbp

* master gates held just under threshold in power-down
* rail clamps on IMP and IMN would leave the core's source drains and unused trim legs between
* off devices. under threshold the sources hold those nodes at their rail, and the core's
* cascodes, off at VBPC and VBNC, block any current
Xtu UTK R VSS VSS sg13_hv_nmos w=0.5u l=20u $ about 1/80 of a unit, 70 nA
Xtus IMP ENB UTK VSS sg13_hv_nmos w=1u l=0.5u $ switch, carries only the 70 nA
Xdu UPD IMP VDD VDD sg13_hv_pmos w=8u l=2u $ one core unit, so a source unit would carry the same 70 nA
Xdus IMP ENL UPD VDD sg13_hv_pmos w=1u l=0.5u $ as xtus
Xtd DTK IMP VDD VDD sg13_hv_pmos w=8u l=2u $ as xdu, copies the 70 nA into the dn master
Xtds IMN ENL DTK VDD sg13_hv_pmos w=1u l=0.5u $ as xtus
Xdd DND IMN VSS VSS sg13_hv_nmos w=4u l=2u $ one core nmos unit, as xdu
Xdds IMN ENB DND VSS sg13_hv_nmos w=1u l=0.5u $ as xtus
.ends cp_bias
