* Two-stage amplifier cell for the spice2sch test
.subckt amp2 vdd vss inp inn
+ out ibias
* input pair and mirror load
XM1 n1 inp tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1          ; pair, gm set by tail current
XM2 n2 inn tail vss sg13_lv_nmos w=2u l=1u ng=1 m=1          ; matched to M1
XMP3 n1 n1 vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1         ; long mirror for low offset
XMP4 n2 n1 vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1         ; matched to MP3
XM5 tail ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1     ; tail source
XM6 ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1    ;
* second stage and compensation
XMP7 out n2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 m=1       ; output stage, ng=2 for a shorter gate finger
XM8 out ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1      ; output sink {4x M6}
XR1 n2 zc vss rppd w=1u l=20u m=1 b=0                        ; nulling resistor, about 7 kOhm
XC1 zc out cap_cmim w=10u l=10u m=1                          ; Miller capacitor
XCW1 out vss cparasitic C=20f                                ; wire load on out
XQ1[24:0] qa qa vss vss npn13G2 Nx=1 selft=0                ; 25 diode-connected devices on one net
XQ2 qb qb vss vss npn13G2 Nx=1 selft=0                        ;
.ends amp2
