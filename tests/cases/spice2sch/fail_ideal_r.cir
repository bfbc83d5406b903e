* An ideal resistor is not a kit device
.subckt fail_ideal_r a b
XM1 a a b b sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; diode
R1 a b 10k
.ends
