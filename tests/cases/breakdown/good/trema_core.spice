** small core for the breakdown tests
.subckt trema_core vss va vb vq2 nd1 nd2 ntail
XQ1[1] va va vss vss npn13G2 Nx=1 selft=0
XQ1[0] va va vss vss npn13G2 Nx=1 selft=0
XQ2[0] vq2 vq2 vss vss npn13G2 Nx=1 selft=0
XQD[0] vss vss vss vss npn13G2 Nx=1 selft=0
XR1 vb vq2 vss rppd w=1u l=266u m=1 b=0
XR2A va vss vss rppd w=1u
+ l=2322u m=1 b=0
XM1 nd1 va ntail vss sg13_lv_nmos w=35u l=10u ng=1 m=1
XM2 nd2 vb ntail vss sg13_lv_nmos w=35u l=10u ng=1 m=1 mm_ok=1
XMD1 vss vss vss vss sg13_lv_nmos w=35u l=10u ng=1 m=1
XMD2 vss vss vss vss sg13_lv_nmos w=35u l=10u ng=1 m=1
XCW1 va vss cparasitic C=60f
.ends
