* small core as the extraction writes it
.subckt trema_core vss va vb vq2 nd1 nd2 ntail
X0 va net_1 vss rppd l=17.74u w=1u
X1 net_1 vss vss rppd l=17.74u w=1u
X2 ntail va nd1 vss sg13_lv_nmos ad=4.375p pd=9.75u as=4.375p ps=9.75u w=8.75u l=10u pre_layout=0
X3 nd2 vb ntail vss sg13_lv_nmos ad=4.375p pd=9.75u as=4.375p ps=9.75u w=8.75u l=10u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=8.75p pd=19.5u as=0 ps=0 w=8.75u l=10u pre_layout=0
X5 va va vss vss npn13g2 nx=1
X6 vq2 vq2 vss vss npn13g2 nx=1
X7 vss vss vss vss npn13g2 nx=1
Rfloat0 net_1 0 1e15
Cw0 va vb 1.5e-14
.ends
