* trema_mux
.subckt trema_mux vdd vss in0 in1 in2 in3 sel0 sel1 en out

* select and enable inverters
XMselbn0 selb0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; plain logic inverter
XMselbp0 selb0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMselbn1 selb1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; plain logic inverter
XMselbp1 selb1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; plain logic inverter
XMenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges

* channel 0 decode
XMdecna0 dec0 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; channel 0 stays on while en is low
XMdecnb0 dec0 selb1 deca0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; two high stack
XMdecnc0 deca0 selb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; two high stack
XMdecpa0 decb0 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pull-up
XMdecpb0 dec0 selb1 decb0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; parallel pair under enb
XMdecpc0 dec0 selb0 decb0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; parallel pair under enb
XMfastn0 fast0 dec0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; undelayed select for fast turn-off
XMfastp0 fast0 dec0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
* channel 0 turn-on delay
XMslown0 slow0 dec0 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ; weak pull-down resets the delay
XMslowpa0 slowm0 dec0 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XMslowpb0 slow0 dec0 slowm0 vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XCslow0 slow0 vss cap_cmim w=14u l=14u m=1 ; 0.3 pF gives over 20 ns at fast
XMgaten0 gateb0 fast0 gatem0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatem0 gatem0 slow0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatepa0 gateb0 fast0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMgatepb0 gateb0 slow0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
* channel 0 switch
XMdrvn0 gate0 gateb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives one small nmos
XMdrvp0 gate0 gateb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMpassp0 out gateb0 in0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; carries the upper inputs, off it leaks pA
XMpassn0 out gate0 in0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small, helps at 0.37 V; off, its gate sits 0.37 V or more below both ends

* channel 1 decode
XMdecna1 dec1 en deca1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnb1 deca1 selb1 decb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnc1 decb1 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecpa1 dec1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpb1 dec1 selb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpc1 dec1 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMfastn1 fast1 dec1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; undelayed select for fast turn-off
XMfastp1 fast1 dec1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
* channel 1 turn-on delay
XMslown1 slow1 dec1 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ; weak pull-down resets the delay
XMslowpa1 slowm1 dec1 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XMslowpb1 slow1 dec1 slowm1 vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XCslow1 slow1 vss cap_cmim w=14u l=14u m=1 ; 0.3 pF gives over 20 ns at fast
XMgaten1 gateb1 fast1 gatem1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatem1 gatem1 slow1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatepa1 gateb1 fast1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMgatepb1 gateb1 slow1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
* channel 1 switch
XMdrvn1 gate1 gateb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives one small nmos
XMdrvp1 gate1 gateb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMpassp1 out gateb1 in1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; carries the upper inputs, off it leaks pA
XMpassn1 out gate1 in1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small, helps at 0.37 V; off, its gate sits 0.37 V or more below both ends

* channel 2 decode
XMdecna2 dec2 en deca2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnb2 deca2 sel1 decb2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnc2 decb2 selb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecpa2 dec2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpb2 dec2 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpc2 dec2 selb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMfastn2 fast2 dec2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; undelayed select for fast turn-off
XMfastp2 fast2 dec2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
* channel 2 turn-on delay
XMslown2 slow2 dec2 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ; weak pull-down resets the delay
XMslowpa2 slowm2 dec2 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XMslowpb2 slow2 dec2 slowm2 vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XCslow2 slow2 vss cap_cmim w=14u l=14u m=1 ; 0.3 pF gives over 20 ns at fast
XMgaten2 gateb2 fast2 gatem2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatem2 gatem2 slow2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatepa2 gateb2 fast2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMgatepb2 gateb2 slow2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
* channel 2 switch
XMdrvn2 gate2 gateb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives one small nmos
XMdrvp2 gate2 gateb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMpassp2 out gateb2 in2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; carries the upper inputs, off it leaks pA
XMpassn2 out gate2 in2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small, helps at 0.37 V; off, its gate sits 0.37 V or more below both ends

* channel 3 decode
XMdecna3 dec3 en deca3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnb3 deca3 sel1 decb3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecnc3 decb3 sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three high stack
XMdecpa3 dec3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpb3 dec3 sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMdecpc3 dec3 sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMfastn3 fast3 dec3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; undelayed select for fast turn-off
XMfastp3 fast3 dec3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
* channel 3 turn-on delay
XMslown3 slow3 dec3 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ; weak pull-down resets the delay
XMslowpa3 slowm3 dec3 vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XMslowpb3 slow3 dec3 slowm3 vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1 ; weak pull-up in two, sets the on delay
XCslow3 slow3 vss cap_cmim w=14u l=14u m=1 ; 0.3 pF gives over 20 ns at fast
XMgaten3 gateb3 fast3 gatem3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatem3 gatem3 slow3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; nand of fast and slow
XMgatepa3 gateb3 fast3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
XMgatepb3 gateb3 slow3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; parallel pull-up
* channel 3 switch
XMdrvn3 gate3 gateb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives one small nmos
XMdrvp3 gate3 gateb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; twice nmos to balance edges
XMpassp3 out gateb3 in3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; carries the upper inputs, off it leaks pA
XMpassn3 out gate3 in3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; small, helps at 0.37 V; off, its gate sits 0.37 V or more below both ends

.ends trema_mux
