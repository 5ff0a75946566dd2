.subckt cp_ota INP INN OUT VBO ENB VDD VSS

* bias from the VBO current
Xbias_diode VBO VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=2 $ 20 uA, unit of every pmos mirror below
Xbias_n_feed vbn VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=2 $ 20 uA into the nmos diode
Xbias_n_diode vbn vbn VSS VSS sg13_hv_nmos w=10u l=2u m=2 $ two units of the nmos tail
Xbias_pc_sink vbpc vbn VSS VSS sg13_hv_nmos w=10u l=2u $ 10 uA
Xbias_pc_diode vbpc vbpc VDD VDD sg13_hv_pmos w=4u l=2u $ strong inversion, leaves the top sources about 0.2 V above saturation
Xbias_nc_feed vbnc VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 $ 10 uA
Xbias_nc_diode vbnc vbnc VSS VSS sg13_hv_nmos w=2.5u l=2u $ splits the 0.6 V output headroom between mirror and nmos cascode at slow and fast

* input pairs
Xtail_p tail_p VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=12 $ 120 uA
Xinput_p1 fold_p1 INP tail_p VDD sg13_hv_pmos w=400u l=1u ng=20 $ low overdrive, 0.9 mS at 60 uA, 400 um2 for matching
Xinput_p2 fold_p2 INN tail_p VDD sg13_hv_pmos w=400u l=1u ng=20 $ as input_p1
Xtail_n tail_n vbn VSS VSS sg13_hv_nmos w=10u l=2u m=10 $ 100 uA
Xinput_n1 fold_n1 INP tail_n VSS sg13_hv_nmos w=300u l=1u ng=16 $ low overdrive, 1.1 mS at 50 uA, 300 um2 for matching, 16 fingers for the common-centroid row
Xinput_n2 fold_n2 INN tail_n VSS sg13_hv_nmos w=300u l=1u ng=16 $ as input_n1

* tail current switch
* the pmos pair's tail current goes to the nmos tail from about 1.65 V at slow (2.0 V at typical),
* before the pair runs out of headroom, and as much again goes into the folds. gm then stays near its
* mid-range value where the core's up source droops and the ota must carry the difference
Xswitch steer vbpc tail_p VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=6 $ conducts once tail_p rises a gate-source voltage above vbpc, short so that its gate slows vbpc little at power-up
Xsteer_diode steer steer VSS VSS sg13_hv_nmos w=10u l=2u m=2 $ carries the whole 120 uA at the top of the range
Xsteer_tail tail_n steer VSS VSS sg13_hv_nmos w=10u l=2u m=2 $ 1:1, nmos pair at 220 uA
Xsteer_feed feed steer VSS VSS sg13_hv_nmos w=5u l=2u $ a quarter, 30 uA
Xfeed_diode feed feed VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=3 $ source unit and density, 1:2 into each feed
Xfeed1 fold_n1 feed VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=6 $ half the handed current, keeps the cascodes at 40 uA
Xfeed2 fold_n2 feed VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=6 $ as feed1

* folded cascode, mirror side and output side
Xsource1 fold_n1 VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=9 $ 90 uA against the 100 uA tail, so 70 uA of output current either way
Xsource2 fold_n2 VBO VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=9 $ as source1
Xcascode_p1 mirror vbpc fold_n1 VDD sg13_hv_pmos w=100u l=0.5u ng=10 $ wide for the 2.4 V output at 3.0 V
Xcascode_p2 OUT vbpc fold_n2 VDD sg13_hv_pmos w=100u l=0.5u ng=10 $ as cascode_p1
Xcascode_n1 mirror vbnc fold_p1 VSS sg13_hv_nmos w=100u l=0.5u ng=10 $ wide for the 0.6 V output
Xcascode_n2 OUT vbnc fold_p2 VSS sg13_hv_nmos w=100u l=0.5u ng=10 $ as cascode_n1
Xmirror1 fold_p1 mirror VSS VSS sg13_hv_nmos w=240u l=1.5u ng=24 $ up to 150 uA at 0.15 V saturation, area sets its share of the offset
Xmirror2 fold_p2 mirror VSS VSS sg13_hv_nmos w=240u l=1.5u ng=24 $ as mirror1

* power-down clamps
* every inner node goes to the rail that turns its devices off. the output is tied to the input,
* so the steering nodes trade charge only between equal levels while the pfd runs.
* the pmos clamps are gated from a local inverter. EN is held high only by a weak keeper in
* cp_pfd, and with the clamps gated straight from it the operating point did not converge
Xen_p en ENB VDD VDD sg13_hv_pmos w=1u l=0.5u $ drives only clamp gates
Xen_n en ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xen_p
Xoff_vbn vbn ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ minimum clamp, moves no current when off
Xoff_vbnc vbnc ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_vbpc vbpc en VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xoff_vbn
Xoff_tail_p tail_p ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_fold_p1 fold_p1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_fold_p2 fold_p2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_mirror mirror ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_steer steer ENB VSS VSS sg13_hv_nmos w=1u l=0.5u $ as xoff_vbn
Xoff_tail_n tail_n en VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xoff_vbn
Xoff_fold_n1 fold_n1 en VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xoff_vbn
Xoff_fold_n2 fold_n2 en VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xoff_vbn
Xoff_feed feed en VDD VDD sg13_hv_pmos w=1u l=0.5u $ as xoff_vbn
Xhold_n OUT ENB INP VSS sg13_hv_nmos w=1u l=0.5u $ carries only the steering nodes' charge, kohms suffice
Xhold_p OUT en INP VDD sg13_hv_pmos w=1u l=0.5u $ as xhold_n, for vctrl near vdd

.ends cp_ota
