* board and load fixtures

* ADC reference input and brown-out comparator gate, 2.2 pF in all
.subckt vref_load vref vss
XCADC vref vss cap_cmim w=36u l=36u m=1
XMCMP vss vref vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMADC vss vref vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends

* tester at the pad, off chip
.subckt tester pad vss
Rtester pad vss 1Meg
Ctester pad vss 20p
.ends

* logic pin from a kit buffer, fed through 1 kohm
.subckt pin out level vdd vss
Rfeed level in 1k
XBUF out in vdd vss sg13g2_buf_1
.ends

* smallest allowed VREF load, the two comparator gates alone
.subckt vref_gates vref vss
XMCMP vss vref vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMADC vss vref vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends

* largest allowed VREF load, 5.0 pF at typical: the two comparator gates and a larger MIM
.subckt vref_heavy vref vss
XCADC vref vss cap_cmim w=57u l=57u m=1
XMCMP vss vref vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMADC vss vref vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1
.ends
