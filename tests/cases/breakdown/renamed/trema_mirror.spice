** small mirror for the breakdown tests
.subckt trema_mirror vdd vg va vb r4top ibias
XMA va vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1
XMB vb vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1
XMR r4top vg vdd vdd sg13_lv_pmos w=10u l=20u ng=1 m=1
XMI ibias vg vdd vdd sg13_lv_pmos w=2.5u l=20u ng=1 m=1
.ends
