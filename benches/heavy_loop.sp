* heavy_loop: core loop gain with vref at its largest load, 5 pF
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 {vdd}

* test mode off
Vtest test_level 0 0
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

* loop blocks as in trema_analog, vg split into the amplifier side (vga) and the mirror side (vgm)
xcore 0 va vb vq2 r4top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ nd1 nd2 ntail trema_core
xmirror vdd vgm va vb r4top ibias trema_mirror
xamp vdd 0 ibias nd1 nd2 ntail vga nbias trema_amp
xstartup vdd 0 vgm va nd2 trema_startup
xtrim vdd 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ trim0 trim1 trim2 trim3 vref r4top trema_trim
Xload vref 0 vref_heavy

* the test mux and buffer, off, load va, vb, vq2 and nbias as in the macro
xmux vdd 0 vref va vb vq2 sel0 sel1 test_en muxout trema_mux
xbuffer vdd 0 nbias test_en muxout pad trema_buffer

* injection at the break, voltage and current in turn
Vinject vgm vga dc 0 ac 0
Iinject 0 vga dc 0 ac 0

* start the operating point near the working state; where Newton iteration from there fails,
* the operating point comes from a transient with the supplies ramped over 20 us and held to
* 60 us (optran below), which is the circuit's own start-up. gmin and source stepping are left
* out: they end in states that are not the working one. KLU solves faster than Sparse here.
.option klu
.nodeset v(vga)={vdd-0.64} v(vgm)={vdd-0.64} v(nd1)={vdd-0.45} v(nd2)={vdd-0.45} v(va)=0.6 v(vb)=0.6 v(vref)=0.6
+ v(ibias)=0.43 v(nbias)=0.43 v(muxout)=0 v(pad)=0

.control
optran 1 0 0 10n 60u 20u
set wr_singlescale
set wr_vecnames

* keep the operating point for the working-state check
op
let kick = v(xstartup.kick)
print va vb kick > heavy_loop_state.txt

alter Vinject acmag=1
ac dec 20 10 100Meg
alter Vinject acmag=0
alter Iinject acmag=1
ac dec 20 10 100Meg

* combine both injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(vga) / ac1.v(vgm)
let ia = 1 + ac2.i(vinject)
let ib = -ac2.i(vinject)
let tc = ia / ib
let loopgain = (tv * tc - 1) / (tv + tc + 2)
let tr = real(loopgain)
let ti = imag(loopgain)
wrdata heavy_loop.txt tr ti
.endc
.end
