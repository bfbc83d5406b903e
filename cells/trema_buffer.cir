* trema_buffer
.subckt trema_buffer vdd vss nbias en vin pad

* input pair, one tail
XMinp n1 vin tail vss sg13_lv_nmos w=20u l=6u ng=2 m=1 ; 120 um2 for 0.5 mV sigma, weak inversion
XMinn n2 pad tail vss sg13_lv_nmos w=20u l=6u ng=2 m=1 ; matches XMinp

* tail source and enable switch
XMsw tail en ts vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; drain side switch keeps nbias quiet
XMtail ts nbias vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ; bias diode's w/l at a small area, so its channel charge barely kicks nbias
XCbias nbias vss cap_cmim w=22u l=22u m=1 ; 0.73 pF restores the gate load that the amplifier's bias filter had with larger copies

* mirror load
XMloadd n2 n2 vdd vdd sg13_lv_pmos w=8u l=10u ng=1 m=1 ; 80 um2, near 0.1 V overdrive leaves headroom at 0.72 V input
XMloado n1 n2 vdd vdd sg13_lv_pmos w=8u l=10u ng=1 m=1 ; matches XMloadd

* output stage
XMout pad n1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1 ; same current density as the load at 3.3 uA
XMsink so nbias vss vss sg13_lv_nmos w=1.5u l=5u ng=1 m=1 ; six times the diode's w/l, 2.7 uA
XMswo pad en so vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; drain side switch

* compensation for 20 pF
XCcomp pad cz cap_cmim w=63u l=63u m=1 ; 6 pF miller cap
XRzero cz n1 vss rppd w=1u l=154u m=1 b=0 ; 40k moves the rhp zero out

* off state
* The tail floats while the buffer is off. The mux keeps vin on vref then, so the pair's gate
* charge changes only by its channel and drain overlap at entry and exit.
XMoff n1 en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; pulls the output gate to vdd
.ends trema_buffer
