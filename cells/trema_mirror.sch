v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trema_mirror} 0 -160 0 0 0.6 0.6 {}
T {PMOS legs on one gate vg. Each leg is two series devices of 10 by 10 um, a 10 by 20 um channel inside the model's range.} 0 -100 0 0 0.3 0.3 {}
T {The R4 leg sits at a lower VSD than A and B (r4top 0.62 V against va 0.44 V at 105 C), so its output conductance set
the supply rejection at fast. Four series devices of two 10 um fingers (20 by 40 um, the same W/L) took VREF's slope
at ff, 105 C, 1.08 V from 13.7 to 8.2 mV/V.} 0 700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 100 0 1 {name=p2 lab=vg}
C {devices/iopin.sym} 1800 620 0 0 {name=p3 lab=va}
C {devices/iopin.sym} 1800 580 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} 1800 540 0 0 {name=p5 lab=r4top}
C {devices/iopin.sym} 1800 500 0 0 {name=p6 lab=ibias}
N 0 0 100 0 {lab=vdd}
N 100 0 220 0 {lab=vdd}
N 220 0 620 0 {lab=vdd}
N 620 0 1020 0 {lab=vdd}
N 1020 0 1420 0 {lab=vdd}
N 0 100 100 100 {lab=vg}
N 100 100 140 100 {lab=vg}
N 140 100 540 100 {lab=vg}
N 540 100 940 100 {lab=vg}
N 940 100 1340 100 {lab=vg}
C {sg13g2_pr/cap_cpara.sym} 100 50 2 0 {name=CW1 model=cparasitic spiceprefix=X C=100f}
N 100 0 100 20 {lab=vdd}
N 100 80 100 100 {lab=vg}
T {gate line across
four legs} 130 30 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 170 0 0 {name=MA2 model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 270 0 0 {name=MA model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 m=1}
N 220 0 220 140 {lab=vdd}
N 220 200 220 220 {lab=nma}
N 220 220 220 240 {lab=nma}
N 220 300 220 620 {lab=va}
N 220 620 1800 620 {lab=va}
N 140 100 140 170 {lab=vg}
N 140 170 140 270 {lab=vg}
N 140 170 180 170 {lab=vg}
N 140 270 180 270 {lab=vg}
C {devices/lab_pin.sym} 220 220 0 0 {name=l1 sig_type=std_logic lab=nma}
C {devices/lab_pin.sym} 220 170 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 270 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {source end} 310 150 0 0 0.2 0.2 {layer=8}
T {drain end, 200 um2 a leg
for 0.25 % leg match,
VSD,sat 0.1 V} 310 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 170 0 0 {name=MB2 model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 270 0 0 {name=MB model=sg13_lv_pmos spiceprefix=X w=10u l=10u ng=1 m=1}
N 620 0 620 140 {lab=vdd}
N 620 200 620 220 {lab=nmb}
N 620 220 620 240 {lab=nmb}
N 620 300 620 580 {lab=vb}
N 620 580 1800 580 {lab=vb}
N 540 100 540 170 {lab=vg}
N 540 170 540 270 {lab=vg}
N 540 170 580 170 {lab=vg}
N 540 270 580 270 {lab=vg}
C {devices/lab_pin.sym} 620 220 0 0 {name=l4 sig_type=std_logic lab=nmb}
C {devices/lab_pin.sym} 620 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 270 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {equal to MA2} 710 150 0 0 0.2 0.2 {layer=8}
T {equal to MA} 710 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 170 0 0 {name=MR4 model=sg13_lv_pmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 270 0 0 {name=MR3 model=sg13_lv_pmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 370 0 0 {name=MR2 model=sg13_lv_pmos spiceprefix=X w=20u l=10u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 470 0 0 {name=MR model=sg13_lv_pmos spiceprefix=X w=20u l=10u ng=2 m=1}
N 1020 0 1020 140 {lab=vdd}
N 1020 200 1020 220 {lab=nmr3}
N 1020 220 1020 240 {lab=nmr3}
N 1020 300 1020 320 {lab=nmr2}
N 1020 320 1020 340 {lab=nmr2}
N 1020 400 1020 420 {lab=nmr1}
N 1020 420 1020 440 {lab=nmr1}
N 1020 500 1020 540 {lab=r4top}
N 1020 540 1800 540 {lab=r4top}
N 940 100 940 170 {lab=vg}
N 940 170 940 270 {lab=vg}
N 940 270 940 370 {lab=vg}
N 940 370 940 470 {lab=vg}
N 940 170 980 170 {lab=vg}
N 940 270 980 270 {lab=vg}
N 940 370 980 370 {lab=vg}
N 940 470 980 470 {lab=vg}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l7 sig_type=std_logic lab=nmr3}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l8 sig_type=std_logic lab=nmr2}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l9 sig_type=std_logic lab=nmr1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {source end} 1110 150 0 0 0.2 0.2 {layer=8}
T {series device} 1110 250 0 0 0.2 0.2 {layer=8}
T {series device} 1110 350 0 0 0.2 0.2 {layer=8}
T {drain end, W/L equal to MA's} 1110 450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 170 0 0 {name=MI2 model=sg13_lv_pmos spiceprefix=X w=2.5u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 270 0 0 {name=MI model=sg13_lv_pmos spiceprefix=X w=2.5u l=10u ng=1 m=1}
N 1420 0 1420 140 {lab=vdd}
N 1420 200 1420 220 {lab=nmi}
N 1420 220 1420 240 {lab=nmi}
N 1420 300 1420 500 {lab=ibias}
N 1420 500 1800 500 {lab=ibias}
N 1340 100 1340 170 {lab=vg}
N 1340 170 1340 270 {lab=vg}
N 1340 170 1380 170 {lab=vg}
N 1340 270 1380 270 {lab=vg}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l14 sig_type=std_logic lab=nmi}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {source end} 1510 150 0 0 0.2 0.2 {layer=8}
T {quarter leg, 0.45 uA
amplifier bias} 1510 250 0 0 0.2 0.2 {layer=8}
