v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trema_buffer} 0 -260 0 0 0.6 0.6 {}
T {Unity-gain buffer from the mux to the pad for 20 pF, biased from nbias. It is off and high-impedance while en is low.
The tail floats while the buffer is off. The mux keeps vin on vref then, so the pair's gate charge changes only by its
channel and drain overlap at entry and exit.} 0 -190 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 900 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 0 680 0 1 {name=p3 lab=nbias}
C {devices/iopin.sym} 0 560 0 1 {name=p4 lab=en}
C {devices/iopin.sym} 0 400 0 1 {name=p5 lab=vin}
C {devices/iopin.sym} 2050 300 0 0 {name=p6 lab=pad}
N 0 0 120 0 {lab=vdd}
N 120 0 620 0 {lab=vdd}
N 620 0 1000 0 {lab=vdd}
N 1000 0 1770 0 {lab=vdd}
N 0 900 400 900 {lab=vss}
N 400 900 810 900 {lab=vss}
N 810 900 1770 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=Moff model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {pulls the output
gate to vdd} 210 130 0 0 0.2 0.2 {layer=8}
N 120 0 120 120 {lab=vdd}
N 40 150 80 150 {lab=en}
C {devices/lab_pin.sym} 40 150 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 150 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 180 120 260 {lab=n1}
N 120 260 620 260 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 150 0 1 {name=Mloado model=sg13_lv_pmos spiceprefix=X w=8u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 150 0 0 {name=Mloadd model=sg13_lv_pmos spiceprefix=X w=8u l=10u ng=1 m=1}
T {matches
Mloadd} 440 130 0 0 0.2 0.2 {layer=8}
T {80 um2, near 0.1 V overdrive
leaves headroom at 0.72 V input} 1090 130 0 0 0.2 0.2 {layer=8}
N 620 0 620 120 {lab=vdd}
N 1000 0 1000 120 {lab=vdd}
N 660 150 810 150 {lab=n2}
N 810 150 960 150 {lab=n2}
N 810 150 810 220 {lab=n2}
N 810 220 1000 220 {lab=n2}
C {devices/lab_pin.sym} 620 150 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 620 180 620 260 {lab=n1}
N 620 260 620 370 {lab=n1}
N 1000 180 1000 220 {lab=n2}
N 1000 220 1000 370 {lab=n2}
C {devices/lab_pin.sym} 620 320 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l6 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Minp model=sg13_lv_nmos spiceprefix=X w=20u l=6u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 1 {name=Minn model=sg13_lv_nmos spiceprefix=X w=20u l=6u ng=2 m=1}
T {120 um2 for 0.5 mV sigma,
weak inversion} 710 380 0 0 0.2 0.2 {layer=8}
T {matches Minp} 1070 420 0 0 0.2 0.2 {layer=8}
N 0 400 580 400 {lab=vin}
C {devices/lab_pin.sym} 620 400 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l8 sig_type=std_logic lab=vss}
N 620 430 620 480 {lab=tail}
N 620 480 810 480 {lab=tail}
N 810 480 1000 480 {lab=tail}
N 1000 430 1000 480 {lab=tail}
N 810 480 810 530 {lab=tail}
C {devices/lab_pin.sym} 720 480 0 0 {name=l9 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 560 0 0 {name=Msw model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 680 0 0 {name=Mtail model=sg13_lv_nmos spiceprefix=X w=0.5u l=10u ng=1 m=1}
T {drain side switch
keeps nbias quiet} 900 540 0 0 0.2 0.2 {layer=8}
T {bias diode's w/l at a small
area, so its channel charge
barely kicks nbias} 900 660 0 0 0.2 0.2 {layer=8}
N 0 560 770 560 {lab=en}
N 810 590 810 620 {lab=ts}
N 810 620 810 650 {lab=ts}
N 810 710 810 900 {lab=vss}
C {devices/lab_pin.sym} 810 620 0 0 {name=l10 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 810 560 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 680 0 1 {name=l12 sig_type=std_logic lab=vss}
N 0 680 400 680 {lab=nbias}
N 400 680 770 680 {lab=nbias}
N 400 680 400 720 {lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=Cbias model=cap_cmim spiceprefix=X w=22u l=22u m=1}
T {0.73 pF restores the gate load
that the amplifier's bias filter
had with larger copies} 490 740 0 0 0.2 0.2 {layer=8}
N 400 780 400 900 {lab=vss}
N 1040 400 1060 400 {lab=pad}
N 1060 400 1060 300 {lab=pad}
N 1060 300 1500 300 {lab=pad}
N 1500 300 1770 300 {lab=pad}
N 1770 300 2050 300 {lab=pad}
N 1500 300 1500 330 {lab=pad}
C {sg13g2_pr/cap_cmim.sym} 1500 360 0 0 {name=Ccomp model=cap_cmim spiceprefix=X w=63u l=63u m=1}
C {sg13g2_pr/rppd.sym} 1500 450 0 0 {name=Rzero model=rppd spiceprefix=X w=1u l=154u m=1 b=0 body=vss value=39.9k}
T {6 pF Miller cap} 1610 340 0 0 0.2 0.2 {layer=8}
T {40k moves the
RHP zero out} 1610 435 0 0 0.2 0.2 {layer=8}
N 1500 390 1500 405 {lab=cz}
N 1500 405 1500 420 {lab=cz}
C {devices/lab_pin.sym} 1500 405 0 0 {name=l13 sig_type=std_logic lab=cz}
N 1500 480 1500 520 {lab=n1}
C {devices/lab_pin.sym} 1500 520 0 0 {name=l14 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 150 0 0 {name=Mout model=sg13_lv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=Mswo model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 620 0 0 {name=Msink model=sg13_lv_nmos spiceprefix=X w=1.5u l=5u ng=1 m=1}
T {same current density
as the load at 3.3 uA} 1860 130 0 0 0.2 0.2 {layer=8}
T {drain side switch} 1860 480 0 0 0.2 0.2 {layer=8}
T {six times the diode's
w/l, 2.7 uA} 1860 600 0 0 0.2 0.2 {layer=8}
N 1770 0 1770 120 {lab=vdd}
N 1770 180 1770 300 {lab=pad}
N 1770 300 1770 470 {lab=pad}
N 1690 150 1730 150 {lab=n1}
C {devices/lab_pin.sym} 1690 150 0 0 {name=l15 sig_type=std_logic lab=n1}
N 1690 500 1730 500 {lab=en}
C {devices/lab_pin.sym} 1690 500 0 0 {name=l16 sig_type=std_logic lab=en}
N 1770 530 1770 560 {lab=so}
N 1770 560 1770 590 {lab=so}
C {devices/lab_pin.sym} 1770 560 0 0 {name=l17 sig_type=std_logic lab=so}
N 1690 620 1730 620 {lab=nbias}
C {devices/lab_pin.sym} 1690 620 0 0 {name=l18 sig_type=std_logic lab=nbias}
N 1770 650 1770 900 {lab=vss}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1770 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 620 0 1 {name=l21 sig_type=std_logic lab=vss}
