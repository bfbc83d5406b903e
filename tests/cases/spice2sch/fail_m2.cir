* Multipliers other than 1 are refused
.subckt fail_m2 a b
XM1 a a b b sg13_lv_nmos w=1u l=0.5u ng=1 m=2 ; two in parallel
.ends
