* trema_mirror
.subckt trema_mirror vdd vg va vb r4top ibias
* each leg two series devices of 10 um by 10 um, a 10 um by 20 um channel inside the model's range
XMA va vg nma vdd sg13_lv_pmos w=10u l=10u ng=1 m=1      ; drain end, 200 um2 a leg for 0.25 % leg match, VSD,sat 0.1 V
XMA2 nma vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1    ; source end
XMB vb vg nmb vdd sg13_lv_pmos w=10u l=10u ng=1 m=1      ; equal to XMA
XMB2 nmb vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1    ; equal to XMA2
XMR r4top vg nmr vdd sg13_lv_pmos w=10u l=10u ng=1 m=1   ; equal to XMA, long for PSRR
XMR2 nmr vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1    ; equal to XMA2
XMI ibias vg nmi vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1  ; quarter leg, 0.45 uA amplifier bias
XMI2 nmi vg vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1   ; source end
XCW1 vg vdd cparasitic C=100f                           ; gate line across four legs
.ends
