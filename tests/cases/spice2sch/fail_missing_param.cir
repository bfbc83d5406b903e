* ng is missing from the NMOS
.subckt fail_missing_param a b
XM1 a a b b sg13_lv_nmos w=1u l=0.5u m=1 ; diode
.ends
