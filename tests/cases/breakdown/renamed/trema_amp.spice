** small amplifier for the breakdown tests
.subckt trema_amp vdd vss nd1 nd2 vg
XM3 nd1 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
XM4A nd2 nd1 vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1
XM6 vg nd2 vdd vdd sg13_lv_pmos w=20u l=5u ng=1 m=1
XCC nd2 vg cap_cmim w=40u l=40u m=1
.ends
