* trema_amp
.subckt trema_amp vdd vss ibias nd1 nd2 ntail vg nbias

* bias
XMD ibias ibias vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1     ; diode for the 0.45 uA bias leg
XMT ntail ibias vss vss sg13_lv_nmos w=1u l=40u ng=1 m=1     ; 0.25 uA tail, sets gm1 for 150 kHz
XMF1 ibias vdd nsink vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 ; MOS resistor held on by vdd, about 1.3 Mohm at tt
XCF1 nsink vss cap_cmim w=30u l=30u m=1                      ; 1.35 pF, sink gate pole near 90 kHz at tt, inside the measured loop
XMF2 ibias vdd nbias vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1 ; isolates buffer enable kicks
XCF2 nbias vss cap_cmim w=20u l=20u m=1                      ; 0.6 pF on the buffer bias line

* first stage load
XM3 nd1 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1   ; long for gain and match
XM4 nd2 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1   ; equal to XM3

* second stage
XM6 vg nd2 vdd vdd sg13_lv_pmos w=20u l=5u ng=1 m=1    ; 2 uA, gm2 against 10 pF on vg
XM7 vg nsink vss vss sg13_lv_nmos w=4u l=20u ng=1 m=1  ; long-channel sink, 4 x diode
XCC nd2 ncz cap_cmim w=40u l=40u m=1                   ; 2.4 pF Miller capacitor
XRZ ncz vg vss rppd w=1u l=200u m=1 b=0                ; 52k zero resistor
.ends
