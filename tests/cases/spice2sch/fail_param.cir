* A .param line is not part of a device list
.subckt fail_param a b
.param wn=1u
XM1 a a b b sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; diode
.ends
