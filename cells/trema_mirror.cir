* trema_mirror
.subckt trema_mirror vdd vg va vb r4top ibias
XMA va vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1     ; 200 um2 for 0.25 % leg match, VSD,sat 0.1 V
XMB vb vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1     ; equal to XMA
XMR r4top vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1  ; equal to XMA, long for PSRR
XMI ibias vg vdd vdd sg13_lv_pmos w=2.5u l=20u ng=1 m=1 ; quarter leg, 0.45 uA amplifier bias
XCW1 vg vdd cparasitic C=100f                           ; gate line across four legs
.ends
