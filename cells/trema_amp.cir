* trema_amp
.subckt trema_amp vdd vss ibias nd1 nd2 ntail vg nbias

* bias
* long devices are series devices of at most 10 um, inside the model's range
XMD ibias ibias nbd vss sg13_lv_nmos w=1u l=10u ng=1 m=1     ; diode for the 0.45 uA bias leg, 1 um by 20 um in two
XMD2 nbd ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1      ; source end
XMT ntail ibias nt1 vss sg13_lv_nmos w=1u l=10u ng=1 m=1     ; 0.25 uA tail, 1 um by 40 um in four, sets gm1 for 150 kHz
XMT2 nt1 ibias nt2 vss sg13_lv_nmos w=1u l=10u ng=1 m=1      ; series device
XMT3 nt2 ibias nt3 vss sg13_lv_nmos w=1u l=10u ng=1 m=1      ; series device
XMT4 nt3 ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1      ; source end
XMF1 ibias vdd nf1 vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1   ; MOS resistor held on by vdd, about 1.3 Mohm at tt, 0.15 um by 20 um in two
XMF1B nf1 vdd nsink vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1  ; series device
XCF1 nsink vss cap_cmim w=30u l=30u m=1                      ; 1.35 pF, sink gate pole near 90 kHz at tt, inside the measured loop
XMF2 ibias vdd nf2 vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1   ; isolates buffer enable kicks, 0.15 um by 20 um in two
XMF2B nf2 vdd nbias vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1  ; series device
XCF2 nbias vss cap_cmim w=20u l=20u m=1                      ; 0.6 pF on the buffer bias line

* first stage load
XM3 nd1 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1   ; long for gain and match
XM4 nd2 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1   ; equal to XM3

* second stage
XM6 vg nd2 vdd vdd sg13_lv_pmos w=20u l=5u ng=2 m=1    ; 2 uA, gm2 against 10 pF on vg, two 10 um fingers
XM7 vg nsink nk1 vss sg13_lv_nmos w=4u l=10u ng=1 m=1  ; long-channel sink, 4 x diode, 4 um by 20 um in two
XM7B nk1 nsink vss vss sg13_lv_nmos w=4u l=10u ng=1 m=1 ; source end
XCC nd2 ncz cap_cmim w=40u l=40u m=1                   ; 2.4 pF Miller capacitor
XRZ ncz vg vss rppd w=1u l=200u m=1 b=0                ; 52k zero resistor
.ends
