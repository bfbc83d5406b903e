v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trema_startup} 0 -300 0 0 0.6 0.6 {}
T {A replica HBT with its base on va senses the core current. Until it carries about 10 % of its working current,
the kick pulls vg down. While the pull-down is on, MKP holds the amplifier's second stage off, so the amplifier
never drives vg up against it and is not left saturated when it lets go. Off, MKP leaks under 1 fA into nd2.} 0 -230 0 0 0.3 0.3 {}
T {Replica sense} 200 -60 0 0 0.3 0.3 {}
T {Two inverters to a clean off} 640 1360 0 0 0.3 0.3 {}
T {Pull-down on vg} 1330 1360 0 0 0.3 0.3 {}
T {Second stage hold} 1700 60 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 1800 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 2000 1600 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} 0 700 0 1 {name=p4 lab=va}
C {devices/iopin.sym} 2000 300 0 0 {name=p5 lab=nd2}
N 0 0 320 0 {lab=vdd}
N 320 0 720 0 {lab=vdd}
N 720 0 1070 0 {lab=vdd}
N 1070 0 1820 0 {lab=vdd}
N 0 1800 320 1800 {lab=vss}
N 320 1800 720 1800 {lab=vss}
N 720 1800 1070 1800 {lab=vss}
N 1070 1800 1420 1800 {lab=vss}
N 0 700 240 700 {lab=va}
N 240 80 240 1700 {lab=va}
N 320 0 320 50 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=ML16 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 80 280 80 {lab=va}
C {devices/lab_pin.sym} 320 80 0 1 {name=lb16 sig_type=std_logic lab=vdd}
T {stacked load} 410 70 0 0 0.2 0.2 {layer=8}
N 320 110 320 130 {lab=load15}
N 320 130 320 150 {lab=load15}
C {devices/lab_pin.sym} 320 130 0 0 {name=ln15 sig_type=std_logic lab=load15}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=ML15 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 180 280 180 {lab=va}
C {devices/lab_pin.sym} 320 180 0 1 {name=lb15 sig_type=std_logic lab=vdd}
T {stacked load} 410 170 0 0 0.2 0.2 {layer=8}
N 320 210 320 230 {lab=load14}
N 320 230 320 250 {lab=load14}
C {devices/lab_pin.sym} 320 230 0 0 {name=ln14 sig_type=std_logic lab=load14}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=ML14 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 280 280 280 {lab=va}
C {devices/lab_pin.sym} 320 280 0 1 {name=lb14 sig_type=std_logic lab=vdd}
T {stacked load} 410 270 0 0 0.2 0.2 {layer=8}
N 320 310 320 330 {lab=load13}
N 320 330 320 350 {lab=load13}
C {devices/lab_pin.sym} 320 330 0 0 {name=ln13 sig_type=std_logic lab=load13}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 380 0 0 {name=ML13 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 380 280 380 {lab=va}
C {devices/lab_pin.sym} 320 380 0 1 {name=lb13 sig_type=std_logic lab=vdd}
T {stacked load} 410 370 0 0 0.2 0.2 {layer=8}
N 320 410 320 430 {lab=load12}
N 320 430 320 450 {lab=load12}
C {devices/lab_pin.sym} 320 430 0 0 {name=ln12 sig_type=std_logic lab=load12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=ML12 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 480 280 480 {lab=va}
C {devices/lab_pin.sym} 320 480 0 1 {name=lb12 sig_type=std_logic lab=vdd}
T {stacked load} 410 470 0 0 0.2 0.2 {layer=8}
N 320 510 320 530 {lab=load11}
N 320 530 320 550 {lab=load11}
C {devices/lab_pin.sym} 320 530 0 0 {name=ln11 sig_type=std_logic lab=load11}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=ML11 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 580 280 580 {lab=va}
C {devices/lab_pin.sym} 320 580 0 1 {name=lb11 sig_type=std_logic lab=vdd}
T {stacked load} 410 570 0 0 0.2 0.2 {layer=8}
N 320 610 320 630 {lab=load10}
N 320 630 320 650 {lab=load10}
C {devices/lab_pin.sym} 320 630 0 0 {name=ln10 sig_type=std_logic lab=load10}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 680 0 0 {name=ML10 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 680 280 680 {lab=va}
C {devices/lab_pin.sym} 320 680 0 1 {name=lb10 sig_type=std_logic lab=vdd}
T {stacked load} 410 670 0 0 0.2 0.2 {layer=8}
N 320 710 320 730 {lab=load9}
N 320 730 320 750 {lab=load9}
C {devices/lab_pin.sym} 320 730 0 0 {name=ln9 sig_type=std_logic lab=load9}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=ML9 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 780 280 780 {lab=va}
C {devices/lab_pin.sym} 320 780 0 1 {name=lb9 sig_type=std_logic lab=vdd}
T {stacked load} 410 770 0 0 0.2 0.2 {layer=8}
N 320 810 320 830 {lab=load8}
N 320 830 320 850 {lab=load8}
C {devices/lab_pin.sym} 320 830 0 0 {name=ln8 sig_type=std_logic lab=load8}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=ML8 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 880 280 880 {lab=va}
C {devices/lab_pin.sym} 320 880 0 1 {name=lb8 sig_type=std_logic lab=vdd}
T {stacked load} 410 870 0 0 0.2 0.2 {layer=8}
N 320 910 320 930 {lab=load7}
N 320 930 320 950 {lab=load7}
C {devices/lab_pin.sym} 320 930 0 0 {name=ln7 sig_type=std_logic lab=load7}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 980 0 0 {name=ML7 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 980 280 980 {lab=va}
C {devices/lab_pin.sym} 320 980 0 1 {name=lb7 sig_type=std_logic lab=vdd}
T {stacked load} 410 970 0 0 0.2 0.2 {layer=8}
N 320 1010 320 1030 {lab=load6}
N 320 1030 320 1050 {lab=load6}
C {devices/lab_pin.sym} 320 1030 0 0 {name=ln6 sig_type=std_logic lab=load6}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1080 0 0 {name=ML6 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1080 280 1080 {lab=va}
C {devices/lab_pin.sym} 320 1080 0 1 {name=lb6 sig_type=std_logic lab=vdd}
T {stacked load} 410 1070 0 0 0.2 0.2 {layer=8}
N 320 1110 320 1130 {lab=load5}
N 320 1130 320 1150 {lab=load5}
C {devices/lab_pin.sym} 320 1130 0 0 {name=ln5 sig_type=std_logic lab=load5}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1180 0 0 {name=ML5 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1180 280 1180 {lab=va}
C {devices/lab_pin.sym} 320 1180 0 1 {name=lb5 sig_type=std_logic lab=vdd}
T {stacked load} 410 1170 0 0 0.2 0.2 {layer=8}
N 320 1210 320 1230 {lab=load4}
N 320 1230 320 1250 {lab=load4}
C {devices/lab_pin.sym} 320 1230 0 0 {name=ln4 sig_type=std_logic lab=load4}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=ML4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1280 280 1280 {lab=va}
C {devices/lab_pin.sym} 320 1280 0 1 {name=lb4 sig_type=std_logic lab=vdd}
T {stacked load} 410 1270 0 0 0.2 0.2 {layer=8}
N 320 1310 320 1330 {lab=load3}
N 320 1330 320 1350 {lab=load3}
C {devices/lab_pin.sym} 320 1330 0 0 {name=ln3 sig_type=std_logic lab=load3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1380 0 0 {name=ML3 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1380 280 1380 {lab=va}
C {devices/lab_pin.sym} 320 1380 0 1 {name=lb3 sig_type=std_logic lab=vdd}
N 320 1410 320 1430 {lab=load2}
N 320 1430 320 1450 {lab=load2}
C {devices/lab_pin.sym} 320 1430 0 0 {name=ln2 sig_type=std_logic lab=load2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1480 0 0 {name=ML2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1480 280 1480 {lab=va}
C {devices/lab_pin.sym} 320 1480 0 1 {name=lb2 sig_type=std_logic lab=vdd}
N 320 1510 320 1530 {lab=load1}
N 320 1530 320 1550 {lab=load1}
C {devices/lab_pin.sym} 320 1530 0 0 {name=ln1 sig_type=std_logic lab=load1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1580 0 0 {name=ML1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
N 240 1580 280 1580 {lab=va}
C {devices/lab_pin.sym} 320 1580 0 1 {name=lb1 sig_type=std_logic lab=vdd}
T {stacked load of 16 with its
gates on va: strong while va
is low at power-up, and at the
working point so weak that va
must fall far below its working
value before the kick fires
again (fast, -40 C, 1.32 V with
the extracted core: no second
kick)} 410 1410 0 0 0.2 0.2 {layer=8}
N 320 1610 320 1640 {lab=sense}
N 320 1640 320 1670 {lab=sense}
N 320 1640 650 1640 {lab=sense}
C {devices/lab_pin.sym} 560 1640 0 0 {name=l1 sig_type=std_logic lab=sense}
C {sg13g2_pr/npn13G2.sym} 300 1700 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=10 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {10 units, saturated when running;
one device, because three tilted
VREF by -2.8 mV from -40 to 105 C} 410 1685 0 0 0.2 0.2 {layer=8}
N 240 1700 280 1700 {lab=va}
N 320 1730 320 1800 {lab=vss}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1550 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u ng=1 m=1}
T {long, low crowbar
current} 810 1530 0 0 0.2 0.2 {layer=8}
T {long, low crowbar
current} 810 1680 0 0 0.2 0.2 {layer=8}
N 720 0 720 1520 {lab=vdd}
N 650 1550 650 1640 {lab=sense}
N 650 1640 650 1700 {lab=sense}
N 650 1550 680 1550 {lab=sense}
N 650 1700 680 1700 {lab=sense}
N 720 1580 720 1620 {lab=sensebar}
N 720 1620 720 1670 {lab=sensebar}
N 720 1620 1000 1620 {lab=sensebar}
N 720 1730 720 1800 {lab=vss}
C {devices/lab_pin.sym} 940 1620 0 0 {name=l3 sig_type=std_logic lab=sensebar}
C {devices/lab_pin.sym} 720 1550 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1550 0 0 {name=MI2P model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1700 0 0 {name=MI2N model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u ng=1 m=1}
T {long, low crowbar
current} 1160 1530 0 0 0.2 0.2 {layer=8}
T {long, low crowbar
current} 1160 1680 0 0 0.2 0.2 {layer=8}
N 1070 0 1070 1520 {lab=vdd}
N 1000 1550 1000 1620 {lab=sensebar}
N 1000 1620 1000 1700 {lab=sensebar}
N 1000 1550 1030 1550 {lab=sensebar}
N 1000 1700 1030 1700 {lab=sensebar}
N 1070 1580 1070 1620 {lab=kick}
N 1070 1620 1070 1670 {lab=kick}
N 1070 1620 1340 1620 {lab=kick}
N 1070 1730 1070 1800 {lab=vss}
C {devices/lab_pin.sym} 1300 1620 0 0 {name=l6 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1070 1550 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 1700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=MK model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
T {about 1 uA, slow enough on vg
that the replica releases before
va passes its working value} 1510 1680 0 0 0.2 0.2 {layer=8}
N 1340 1620 1340 1700 {lab=kick}
N 1340 1700 1380 1700 {lab=kick}
N 1420 1670 1420 1600 {lab=vg}
N 1420 1600 2000 1600 {lab=vg}
N 1420 1730 1420 1800 {lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MKP model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1}
T {a few uA, beats the
first stage's 0.1 uA} 1900 180 0 0 0.2 0.2 {layer=8}
N 1820 0 1820 170 {lab=vdd}
N 1740 200 1780 200 {lab=sensebar}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l10 sig_type=std_logic lab=sensebar}
N 1820 230 1820 300 {lab=nd2}
N 1820 300 2000 300 {lab=nd2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l11 sig_type=std_logic lab=vdd}
