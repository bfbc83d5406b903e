* The .ends line is missing
.subckt fail_no_ends a b
XM1 a a b b sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; diode
