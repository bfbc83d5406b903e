* trema_buffer
.subckt trema_buffer vdd vss nbias en vin pad

* input pair, split tail
XMinp n1 vin sp vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; weak inversion for 0.37 V input; 2 um2 of gate shares little charge with vref
XMinn n2 pad sn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; matches XMinp
XRdegen sp sn vss rppd w=0.5u l=1900u m=1 b=0 ; 1M lowers gm so the miller cap stays small

* tail sources and enable switches
XMtailp tp nbias vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; copies the bias diode, 0.45 uA
XMtailn tn nbias vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; copies the bias diode, 0.45 uA
XMswtp sp en tp vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ; drain side switch keeps nbias quiet
XMswtn sn en tn vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ; drain side switch keeps nbias quiet

* mirror load
XMloadd n2 n2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 ; low vsg leaves headroom at 0.72 V input
XMloado n1 n2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=1 ; matches XMloadd

* output stage
XMout pad n1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1 ; 2 uA at 0.5 V vsg, slow
XMsink so nbias vss vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; copies the bias diode, 0.45 uA
XMswo pad en so vss sg13_lv_nmos w=1u l=20u ng=1 m=1 ; long to cut pad leakage when off

* compensation
XCcomp pad cz cap_cmim w=60u l=60u m=1 ; 5.4 pF miller cap
XRzero cz n1 vss rppd w=1u l=100u m=1 b=0 ; 26k moves the rhp zero out

* off state
XMoff n1 en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; pulls the output gate to vdd
* tail nodes held high when disabled, so the pair is off and its channel holds no charge to hand
* to vref on enable (held low, it was inverted and gave 10 mV steps on vref)
XMholdp sp en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ; keeps the pair's source defined when off
XMholdn sn en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 ; keeps the pair's source defined when off
.ends trema_buffer
