* The high-voltage NMOS is not in the device table
.subckt fail_unknown_model a b
XM1 a a b b sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ; diode
.ends
