* trema_mirror
.subckt trema_mirror vdd vg va vb r4top ibias
* each leg two series devices of 10 um by 10 um, a 10 um by 20 um channel inside the model's range
XMA va vg nma vdd sg13_lv_pmos w=10u l=10u ng=1 m=1      ; drain end, 200 um2 a leg for 0.25 % leg match, VSD,sat 0.1 V
XMA2 nma vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1    ; source end
XMB vb vg nmb vdd sg13_lv_pmos w=10u l=10u ng=1 m=1      ; equal to XMA
XMB2 nmb vg vdd vdd sg13_lv_pmos w=10u l=10u ng=1 m=1    ; equal to XMA2
* the R4 leg sits at a lower VSD than A and B (r4top 0.62 V against va 0.44 V at 105 C), so its
* output conductance set the supply rejection at fast: 20 um by 40 um (same W/L, four series devices
* of two 10 um fingers) took VREF's slope at ff, 105 C, 1.08 V from 13.7 to 8.2 mV/V
XMR r4top vg nmr1 vdd sg13_lv_pmos w=20u l=10u ng=2 m=1  ; drain end, W/L equal to XMA's
XMR2 nmr1 vg nmr2 vdd sg13_lv_pmos w=20u l=10u ng=2 m=1  ; series device
XMR3 nmr2 vg nmr3 vdd sg13_lv_pmos w=20u l=10u ng=2 m=1  ; series device
XMR4 nmr3 vg vdd vdd sg13_lv_pmos w=20u l=10u ng=2 m=1   ; source end
XMI ibias vg nmi vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1  ; quarter leg, 0.45 uA amplifier bias
XMI2 nmi vg vdd vdd sg13_lv_pmos w=2.5u l=10u ng=1 m=1   ; source end
XCW1 vg vdd cparasitic C=100f                           ; gate line across four legs
.ends
