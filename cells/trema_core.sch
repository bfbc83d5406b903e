v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trema_core} 0 -400 0 0 0.6 0.6 {}
T {The matched core of the bandgap: the 1:8 HBT pair, R1, R2A, R2B, the R4 string with its trim taps and the amplifier's input pair.
va and vb take two mirror legs and r4top the third. Every part of this cell is drawn in layout/trema_core.tcl.} 0 -330 0 0 0.3 0.3 {}
T {R4 string, 0.5 % a step,
tap 8 gives 600 mV} 60 -220 0 0 0.3 0.3 {}
T {PTAT and CTAT branches, HBT array of 25 + 200 units} 650 -220 0 0 0.3 0.3 {}
T {Input pair with end dummies, four 8.75 um fingers a device} 900 490 0 0 0.3 0.3 {}
T {Dummies, every terminal on vss} 790 920 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 1760 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} 0 -40 0 1 {name=p2 lab=va}
C {devices/iopin.sym} 0 -80 0 1 {name=p3 lab=vb}
C {devices/iopin.sym} 2400 160 0 0 {name=p4 lab=vq2}
C {devices/iopin.sym} 0 0 0 1 {name=p5 lab=r4top}
C {devices/iopin.sym} 0 1610 0 1 {name=p6 lab=tap0}
C {devices/iopin.sym} 0 1510 0 1 {name=p7 lab=tap1}
C {devices/iopin.sym} 0 1410 0 1 {name=p8 lab=tap2}
C {devices/iopin.sym} 0 1310 0 1 {name=p9 lab=tap3}
C {devices/iopin.sym} 0 1210 0 1 {name=p10 lab=tap4}
C {devices/iopin.sym} 0 1110 0 1 {name=p11 lab=tap5}
C {devices/iopin.sym} 0 1010 0 1 {name=p12 lab=tap6}
C {devices/iopin.sym} 0 910 0 1 {name=p13 lab=tap7}
C {devices/iopin.sym} 0 810 0 1 {name=p14 lab=tap8}
C {devices/iopin.sym} 0 710 0 1 {name=p15 lab=tap9}
C {devices/iopin.sym} 0 610 0 1 {name=p16 lab=tap10}
C {devices/iopin.sym} 0 510 0 1 {name=p17 lab=tap11}
C {devices/iopin.sym} 0 410 0 1 {name=p18 lab=tap12}
C {devices/iopin.sym} 0 310 0 1 {name=p19 lab=tap13}
C {devices/iopin.sym} 0 210 0 1 {name=p20 lab=tap14}
C {devices/iopin.sym} 0 110 0 1 {name=p21 lab=tap15}
C {devices/iopin.sym} 2400 560 0 0 {name=p22 lab=nd1}
C {devices/iopin.sym} 2400 600 0 0 {name=p23 lab=nd2}
C {devices/iopin.sym} 2400 780 0 0 {name=p24 lab=ntail}
N 0 1760 2150 1760 {lab=vss}
N 0 0 200 0 {lab=r4top}
N 200 0 200 30 {lab=r4top}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R4T model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k above tap 15} 330 50 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R4S14 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=R4S13 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 360 0 0 {name=R4S12 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=R4S11 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 560 0 0 {name=R4S10 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 550 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=R4S9 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 650 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 760 0 0 {name=R4S8 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 860 0 0 {name=R4S7 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 850 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=R4S6 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1060 0 0 {name=R4S5 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 1050 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1160 0 0 {name=R4S4 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 1150 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1260 0 0 {name=R4S3 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 1250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=R4S2 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 1350 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1460 0 0 {name=R4S1 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k step} 330 1450 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 200 1560 0 0 {name=R4S0 model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {1.71k, 0.5 % step} 330 1550 0 0 0.2 0.2 {layer=8}
N 200 1590 200 1610 {lab=tap0}
N 200 1610 200 1630 {lab=tap0}
N 0 1610 200 1610 {lab=tap0}
N 200 1490 200 1510 {lab=tap1}
N 200 1510 200 1530 {lab=tap1}
N 0 1510 200 1510 {lab=tap1}
N 200 1390 200 1410 {lab=tap2}
N 200 1410 200 1430 {lab=tap2}
N 0 1410 200 1410 {lab=tap2}
N 200 1290 200 1310 {lab=tap3}
N 200 1310 200 1330 {lab=tap3}
N 0 1310 200 1310 {lab=tap3}
N 200 1190 200 1210 {lab=tap4}
N 200 1210 200 1230 {lab=tap4}
N 0 1210 200 1210 {lab=tap4}
N 200 1090 200 1110 {lab=tap5}
N 200 1110 200 1130 {lab=tap5}
N 0 1110 200 1110 {lab=tap5}
N 200 990 200 1010 {lab=tap6}
N 200 1010 200 1030 {lab=tap6}
N 0 1010 200 1010 {lab=tap6}
N 200 890 200 910 {lab=tap7}
N 200 910 200 930 {lab=tap7}
N 0 910 200 910 {lab=tap7}
N 200 790 200 810 {lab=tap8}
N 200 810 200 830 {lab=tap8}
N 0 810 200 810 {lab=tap8}
N 200 690 200 710 {lab=tap9}
N 200 710 200 730 {lab=tap9}
N 0 710 200 710 {lab=tap9}
N 200 590 200 610 {lab=tap10}
N 200 610 200 630 {lab=tap10}
N 0 610 200 610 {lab=tap10}
N 200 490 200 510 {lab=tap11}
N 200 510 200 530 {lab=tap11}
N 0 510 200 510 {lab=tap11}
N 200 390 200 410 {lab=tap12}
N 200 410 200 430 {lab=tap12}
N 0 410 200 410 {lab=tap12}
N 200 290 200 310 {lab=tap13}
N 200 310 200 330 {lab=tap13}
N 0 310 200 310 {lab=tap13}
N 200 190 200 210 {lab=tap14}
N 200 210 200 230 {lab=tap14}
N 0 210 200 210 {lab=tap14}
N 200 90 200 110 {lab=tap15}
N 200 110 200 130 {lab=tap15}
N 0 110 200 110 {lab=tap15}
C {sg13g2_pr/rppd.sym} 200 1660 0 0 {name=R4B model=rppd spiceprefix=X w=1u l=1268.8u m=1 b=0 body=vss value=328k}
T {328k base, tap 0 at -4 %,
71 units and a 9.26 um piece} 330 1650 0 0 0.2 0.2 {layer=8}
N 200 1690 200 1760 {lab=vss}
N 0 -40 700 -40 {lab=va}
N 700 -40 1100 -40 {lab=va}
N 0 -80 1500 -80 {lab=vb}
N 1500 -80 1900 -80 {lab=vb}
N 700 450 1900 450 {lab=vss}
N 700 450 700 1760 {lab=vss}
N 700 -40 700 30 {lab=va}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=R2A model=rppd spiceprefix=X w=1u l=195.14u m=1 b=0 body=vss value=50.5k}
T {top 11 of 131 units of the
600k R2A, about 1.0 uA CTAT} 840 40 0 0 0.2 0.2 {layer=8}
N 700 90 700 110 {lab=ga}
N 700 110 700 130 {lab=ga}
C {devices/lab_pin.sym} 700 110 0 0 {name=l1 sig_type=std_logic lab=ga}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=R2AL model=rppd spiceprefix=X w=1u l=2128.8u m=1 b=0 body=vss value=550k}
T {lower 120 units, its tap feeds
the pair 59 mV below va at -40 C} 840 140 0 0 0.2 0.2 {layer=8}
N 700 190 700 450 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 300 0 0 {name=Q1[24:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {25 units, array
mismatch 3.3 mV} 1210 280 0 0 0.2 0.2 {layer=8}
N 1100 -40 1100 220 {lab=va}
N 1100 220 1100 270 {lab=va}
N 1060 300 1040 300 {lab=va}
N 1040 300 1040 220 {lab=va}
N 1040 220 1100 220 {lab=va}
N 1100 330 1100 450 {lab=vss}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l2 sig_type=std_logic lab=vss}
N 1500 -80 1500 30 {lab=vb}
C {sg13g2_pr/rppd.sym} 1500 60 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=266.1u m=1 b=0 body=vss value=68.8k}
T {15 units of 17.74 um,
R2/R1 = 131/15 for
zero tt slope} 1640 40 0 0 0.2 0.2 {layer=8}
N 1500 90 1500 160 {lab=vq2}
N 1500 160 1500 220 {lab=vq2}
N 1500 220 1500 270 {lab=vq2}
C {devices/lab_pin.sym} 1500 160 0 0 {name=l3 sig_type=std_logic lab=vq2}
C {sg13g2_pr/npn13G2.sym} 1480 300 0 0 {name=Q2[199:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {8 x Q1 by count,
each its own draw} 1610 280 0 0 0.2 0.2 {layer=8}
N 1460 300 1440 300 {lab=vq2}
N 1440 300 1440 220 {lab=vq2}
N 1440 220 1500 220 {lab=vq2}
N 1500 330 1500 450 {lab=vss}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l4 sig_type=std_logic lab=vss}
N 2300 160 2400 160 {lab=vq2}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l5 sig_type=std_logic lab=vq2}
N 1900 -80 1900 30 {lab=vb}
C {sg13g2_pr/rppd.sym} 1900 60 0 0 {name=R2B model=rppd spiceprefix=X w=1u l=195.14u m=1 b=0 body=vss value=50.5k}
T {equal to R2A} 2040 50 0 0 0.2 0.2 {layer=8}
N 1900 90 1900 110 {lab=gb}
N 1900 110 1900 130 {lab=gb}
C {devices/lab_pin.sym} 1900 110 0 0 {name=l6 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 1900 160 0 0 {name=R2BL model=rppd spiceprefix=X w=1u l=2128.8u m=1 b=0 body=vss value=550k}
T {equal to R2AL} 2040 150 0 0 0.2 0.2 {layer=8}
N 1900 190 1900 450 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 700 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=35u l=10u ng=4 m=1}
T {350 um2, Vos 0.3 mV sigma} 1260 680 0 0 0.2 0.2 {layer=8}
N 1090 700 1130 700 {lab=ga}
C {devices/lab_pin.sym} 1090 700 0 0 {name=l7 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1170 700 0 1 {name=l8 sig_type=std_logic lab=vss}
N 1170 670 1170 560 {lab=nd1}
N 1170 560 2400 560 {lab=nd1}
N 1170 730 1170 780 {lab=ntail}
N 1170 780 1570 780 {lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 700 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=35u l=10u ng=4 m=1}
T {matched to M1} 1660 680 0 0 0.2 0.2 {layer=8}
N 1490 700 1530 700 {lab=gb}
C {devices/lab_pin.sym} 1490 700 0 0 {name=l9 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1570 700 0 1 {name=l10 sig_type=std_logic lab=vss}
N 1570 670 1570 600 {lab=nd2}
N 1570 600 2400 600 {lab=nd2}
N 1570 730 1570 780 {lab=ntail}
N 1570 780 2400 780 {lab=ntail}
C {sg13g2_pr/npn13G2.sym} 850 1050 0 0 {name=QD[63:0] model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {ring of the 17 x 17
HBT array} 960 1030 0 0 0.2 0.2 {layer=8}
N 870 1020 870 1000 {lab=vss}
N 870 1000 810 1000 {lab=vss}
N 810 1000 810 1100 {lab=vss}
N 810 1100 870 1100 {lab=vss}
N 830 1050 810 1050 {lab=vss}
N 870 1080 870 1100 {lab=vss}
N 870 1100 870 1760 {lab=vss}
C {devices/lab_pin.sym} 870 1050 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=8.75u l=10u ng=1 m=1}
T {end dummy finger} 1310 1030 0 0 0.2 0.2 {layer=8}
N 1220 1020 1220 1000 {lab=vss}
N 1220 1000 1160 1000 {lab=vss}
N 1160 1000 1160 1100 {lab=vss}
N 1160 1100 1220 1100 {lab=vss}
N 1180 1050 1160 1050 {lab=vss}
N 1220 1080 1220 1100 {lab=vss}
N 1220 1100 1220 1760 {lab=vss}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=8.75u l=10u ng=1 m=1}
T {end dummy finger} 1610 1030 0 0 0.2 0.2 {layer=8}
N 1520 1020 1520 1000 {lab=vss}
N 1520 1000 1460 1000 {lab=vss}
N 1460 1000 1460 1100 {lab=vss}
N 1460 1100 1520 1100 {lab=vss}
N 1480 1050 1460 1050 {lab=vss}
N 1520 1080 1520 1100 {lab=vss}
N 1520 1100 1520 1760 {lab=vss}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1050 0 0 {name=RDU[13:0] model=rppd spiceprefix=X w=1u l=17.74u m=1 b=0 body=vss value=4.65k}
T {unit row ends} 1930 1030 0 0 0.2 0.2 {layer=8}
N 1800 1020 1800 1000 {lab=vss}
N 1800 1000 1760 1000 {lab=vss}
N 1760 1000 1760 1100 {lab=vss}
N 1760 1100 1800 1100 {lab=vss}
N 1800 1080 1800 1100 {lab=vss}
N 1800 1100 1800 1760 {lab=vss}
C {sg13g2_pr/rppd.sym} 2150 1050 0 0 {name=RDS[1:0] model=rppd spiceprefix=X w=1u l=6.35u m=1 b=0 body=vss value=1.71k}
T {trim row ends} 2280 1030 0 0 0.2 0.2 {layer=8}
N 2150 1020 2150 1000 {lab=vss}
N 2150 1000 2110 1000 {lab=vss}
N 2110 1000 2110 1100 {lab=vss}
N 2110 1100 2150 1100 {lab=vss}
N 2150 1080 2150 1100 {lab=vss}
N 2150 1100 2150 1760 {lab=vss}
