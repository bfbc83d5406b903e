v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trema_amp} 0 -260 0 0 0.6 0.6 {}
T {Two-stage Miller amplifier around the input pair of trema_core, with the NMOS bias line for the buffer.
Long devices are series devices of at most 10 um, inside the model's range.} 0 -190 0 0 0.3 0.3 {}
T {Bias} 40 -80 0 0 0.3 0.3 {}
T {First stage load} 1560 -80 0 0 0.3 0.3 {}
T {Second stage} 2150 -80 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 900 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 0 260 0 1 {name=p3 lab=ibias}
C {devices/iopin.sym} 0 180 0 1 {name=p4 lab=nd1}
C {devices/iopin.sym} 0 220 0 1 {name=p5 lab=nd2}
C {devices/iopin.sym} 0 300 0 1 {name=p6 lab=ntail}
C {devices/iopin.sym} 2800 430 0 0 {name=p7 lab=vg}
C {devices/iopin.sym} 2800 700 0 0 {name=p8 lab=nbias}
N 0 0 1630 0 {lab=vdd}
N 1630 0 1970 0 {lab=vdd}
N 1970 0 2470 0 {lab=vdd}
N 0 900 2470 900 {lab=vss}
N 0 260 450 260 {lab=ibias}
N 450 260 620 260 {lab=ibias}
N 620 260 1020 260 {lab=ibias}
N 1020 260 1370 260 {lab=ibias}
N 450 260 450 400 {lab=ibias}
N 450 400 450 500 {lab=ibias}
N 450 500 450 600 {lab=ibias}
N 450 600 450 700 {lab=ibias}
N 0 300 280 300 {lab=ntail}
N 280 300 280 370 {lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 1 {name=MT model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 1 {name=MT2 model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 1 {name=MT3 model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 1 {name=MT4 model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {0.25 uA tail, 1 by 40 um
in four, sets gm1
for 150 kHz} 40 380 0 0 0.2 0.2 {layer=8}
T {series device} 80 490 0 0 0.2 0.2 {layer=8}
T {series device} 80 590 0 0 0.2 0.2 {layer=8}
T {source end} 80 690 0 0 0.2 0.2 {layer=8}
N 280 430 280 450 {lab=nt1}
N 280 450 280 470 {lab=nt1}
N 280 530 280 550 {lab=nt2}
N 280 550 280 570 {lab=nt2}
N 280 630 280 650 {lab=nt3}
N 280 650 280 670 {lab=nt3}
N 280 730 280 900 {lab=vss}
C {devices/lab_pin.sym} 280 450 0 1 {name=l1 sig_type=std_logic lab=nt1}
C {devices/lab_pin.sym} 280 550 0 1 {name=l2 sig_type=std_logic lab=nt2}
C {devices/lab_pin.sym} 280 650 0 1 {name=l3 sig_type=std_logic lab=nt3}
N 320 400 450 400 {lab=ibias}
N 320 500 450 500 {lab=ibias}
N 320 600 450 600 {lab=ibias}
N 320 700 450 700 {lab=ibias}
C {devices/lab_pin.sym} 280 400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 500 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 700 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {diode for the 0.45 uA
bias leg, 1 by 20 um in two} 710 380 0 0 0.2 0.2 {layer=8}
T {source end} 710 490 0 0 0.2 0.2 {layer=8}
N 620 260 620 370 {lab=ibias}
N 620 430 620 450 {lab=nbd}
N 620 450 620 470 {lab=nbd}
N 620 530 620 900 {lab=vss}
N 580 400 450 400 {lab=ibias}
N 580 500 450 500 {lab=ibias}
C {devices/lab_pin.sym} 620 450 0 1 {name=l8 sig_type=std_logic lab=nbd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MF2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MF2B model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1020 620 0 0 {name=CF2 model=cap_cmim spiceprefix=X w=20u l=20u m=1}
T {isolates buffer enable
kicks, 0.15 by 20 um
in two} 1110 380 0 0 0.2 0.2 {layer=8}
T {series device} 1110 490 0 0 0.2 0.2 {layer=8}
T {0.6 pF on the
buffer bias line} 1110 610 0 0 0.2 0.2 {layer=8}
N 1020 260 1020 370 {lab=ibias}
N 1020 430 1020 450 {lab=nf2}
N 1020 450 1020 470 {lab=nf2}
N 1020 530 1020 560 {lab=nbias}
N 1020 560 1020 590 {lab=nbias}
N 1020 650 1020 900 {lab=vss}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l11 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 400 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l16 sig_type=std_logic lab=vss}
N 2700 700 2800 700 {lab=nbias}
C {devices/lab_pin.sym} 2700 700 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 400 0 0 {name=MF1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 500 0 0 {name=MF1B model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1370 720 0 0 {name=CF1 model=cap_cmim spiceprefix=X w=30u l=30u m=1}
T {MOS resistor held on by vdd,
about 1.3 Mohm at tt,
0.15 by 20 um in two} 1460 380 0 0 0.2 0.2 {layer=8}
T {series device} 1460 490 0 0 0.2 0.2 {layer=8}
T {1.35 pF, sink gate pole
near 90 kHz at tt, inside
the measured loop} 1460 700 0 0 0.2 0.2 {layer=8}
N 1370 260 1370 370 {lab=ibias}
N 1370 430 1370 450 {lab=nf1}
N 1370 450 1370 470 {lab=nf1}
N 1370 530 1370 560 {lab=nsink}
N 1370 560 1370 690 {lab=nsink}
N 1370 750 1370 900 {lab=vss}
C {devices/lab_pin.sym} 1370 450 0 0 {name=l18 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 500 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1370 560 2400 560 {lab=nsink}
C {devices/lab_pin.sym} 1800 560 0 0 {name=l23 sig_type=std_logic lab=nsink}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 100 0 1 {name=M3 model=sg13_lv_pmos spiceprefix=X w=2u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 100 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=2u l=10u ng=1 m=1}
T {long for gain
and match} 1430 80 0 0 0.2 0.2 {layer=8}
T {equal to M3} 2060 80 0 0 0.2 0.2 {layer=8}
N 1630 0 1630 70 {lab=vdd}
N 1970 0 1970 70 {lab=vdd}
N 1670 100 1800 100 {lab=nd1}
N 1800 100 1930 100 {lab=nd1}
N 1800 100 1800 150 {lab=nd1}
N 1800 150 1630 150 {lab=nd1}
N 1630 130 1630 150 {lab=nd1}
N 1630 150 1630 180 {lab=nd1}
N 1630 180 0 180 {lab=nd1}
N 1970 130 1970 220 {lab=nd2}
N 0 220 1970 220 {lab=nd2}
N 1970 220 2150 220 {lab=nd2}
N 2150 220 2430 220 {lab=nd2}
C {devices/lab_pin.sym} 1630 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1970 100 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2150 280 0 0 {name=CC model=cap_cmim spiceprefix=X w=40u l=40u m=1}
C {sg13g2_pr/rppd.sym} 2150 370 0 0 {name=RZ model=rppd spiceprefix=X w=1u l=270u m=1 b=0 body=vss value=70k}
T {2.4 pF Miller
capacitor} 2250 260 0 0 0.2 0.2 {layer=8}
T {70k zero resistor, zero near 1.3 MHz:
50 deg at ff, -40 C, 1.32 V} 2250 360 0 0 0.2 0.2 {layer=8}
N 2150 220 2150 250 {lab=nd2}
N 2150 310 2150 325 {lab=ncz}
N 2150 325 2150 340 {lab=ncz}
N 2150 400 2150 430 {lab=vg}
N 2150 430 2470 430 {lab=vg}
C {devices/lab_pin.sym} 2150 325 0 0 {name=l26 sig_type=std_logic lab=ncz}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 220 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=20u l=5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 500 0 0 {name=M7 model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 600 0 0 {name=M7B model=sg13_lv_nmos spiceprefix=X w=4u l=10u ng=1 m=1}
T {2 uA, gm2 against 10 pF
on vg, two 10 um fingers} 2560 180 0 0 0.2 0.2 {layer=8}
T {long-channel sink, 4 x diode,
4 by 20 um in two} 2560 480 0 0 0.2 0.2 {layer=8}
T {source end} 2560 590 0 0 0.2 0.2 {layer=8}
N 2470 0 2470 190 {lab=vdd}
N 2470 250 2470 430 {lab=vg}
N 2470 430 2470 470 {lab=vg}
N 2470 430 2800 430 {lab=vg}
N 2470 530 2470 550 {lab=nk1}
N 2470 550 2470 570 {lab=nk1}
N 2470 630 2470 900 {lab=vss}
N 2400 500 2400 560 {lab=nsink}
N 2400 560 2400 600 {lab=nsink}
N 2400 500 2430 500 {lab=nsink}
N 2400 600 2430 600 {lab=nsink}
C {devices/lab_pin.sym} 2470 550 0 0 {name=l27 sig_type=std_logic lab=nk1}
C {devices/lab_pin.sym} 2470 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 500 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 600 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 700 0 0 {name=CB model=cap_cmim spiceprefix=X w=5.8u l=5.8u m=1}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l31 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l32 sig_type=std_logic lab=vss}
T {50 fF to vss, balances nd1 and nd2 for supply ripple:
without it the first stage turns a supply swing into an
error current that rises with frequency, and VREF's
rejection falls from 44 to 40 dB at 10 kHz (fast)} 2100 680 0 0 0.2 0.2 {layer=8}
