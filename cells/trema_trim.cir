* trema_trim
.subckt trema_trim vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim0 trim1 trim2 trim3 vref

* bit drivers
XMinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, load is one inverter
XMinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMbufn0 trimt0 trimb0 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; drives half the gates of a level
XMbufp0 trimt0 trimb0 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, load is one inverter
XMinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMbufn1 trimt1 trimb1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; drives half the gates of a level
XMbufp1 trimt1 trimb1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, load is one inverter
XMinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMbufn2 trimt2 trimb2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; drives half the gates of a level
XMbufp2 trimt2 trimb2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 ; small, load is one inverter
XMinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; twice nmos to balance edges
XMbufn3 trimt3 trimb3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; drives half the gates of a level
XMbufp3 trimt3 trimb3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ; twice nmos to balance edges

* level 1 switches, trim0
XMleaf0n node1_0 trimb0 tap0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf0p node1_0 trimt0 tap0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf1n node1_0 trimt0 tap1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf1p node1_0 trimb0 tap1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf2n node1_1 trimb0 tap2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf2p node1_1 trimt0 tap2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf3n node1_1 trimt0 tap3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf3p node1_1 trimb0 tap3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf4n node1_2 trimb0 tap4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf4p node1_2 trimt0 tap4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf5n node1_2 trimt0 tap5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf5p node1_2 trimb0 tap5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf6n node1_3 trimb0 tap6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf6p node1_3 trimt0 tap6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf7n node1_3 trimt0 tap7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf7p node1_3 trimb0 tap7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf8n node1_4 trimb0 tap8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf8p node1_4 trimt0 tap8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf9n node1_4 trimt0 tap9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf9p node1_4 trimb0 tap9 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf10n node1_5 trimb0 tap10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf10p node1_5 trimt0 tap10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf11n node1_5 trimt0 tap11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf11p node1_5 trimb0 tap11 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf12n node1_6 trimb0 tap12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf12p node1_6 trimt0 tap12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf13n node1_6 trimt0 tap13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf13p node1_6 trimb0 tap13 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf14n node1_7 trimb0 tap14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf14p node1_7 trimt0 tap14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMleaf15n node1_7 trimt0 tap15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMleaf15p node1_7 trimb0 tap15 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS

* level 2 switches, trim1
XMtwig0n node2_0 trimb1 node1_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig0p node2_0 trimt1 node1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig1n node2_0 trimt1 node1_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig1p node2_0 trimb1 node1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig2n node2_1 trimb1 node1_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig2p node2_1 trimt1 node1_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig3n node2_1 trimt1 node1_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig3p node2_1 trimb1 node1_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig4n node2_2 trimb1 node1_4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig4p node2_2 trimt1 node1_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig5n node2_2 trimt1 node1_5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig5p node2_2 trimb1 node1_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig6n node2_3 trimb1 node1_6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig6p node2_3 trimt1 node1_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMtwig7n node2_3 trimt1 node1_7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMtwig7p node2_3 trimb1 node1_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS

* level 3 switches, trim2
XMbranch0n node3_0 trimb2 node2_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMbranch0p node3_0 trimt2 node2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMbranch1n node3_0 trimt2 node2_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMbranch1p node3_0 trimb2 node2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMbranch2n node3_1 trimb2 node2_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMbranch2p node3_1 trimt2 node2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMbranch3n node3_1 trimt2 node2_3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMbranch3p node3_1 trimb2 node2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS

* level 4 switches, trim3
XMroot0n vref trimb3 node3_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMroot0p vref trimt3 node3_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS
XMroot1n vref trimt3 node3_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; small gate, low supply-dependent tunnelling
XMroot1p vref trimb3 node3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small gate, helps at low VGS

* vref decoupling
XCvref vref vss cap_cmim w=41u l=41u m=1 ; 2.5 pF takes the test buffer's entry and exit charge at any allowed load
.ends trema_trim
