* testload: VREF with and without the test path, test mode off
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})

* test mode off with vq2 selected, so the idle mux must rest on vref by itself
Vtest test_level 0 0
Vsel0 sel0_level vdd 0
Vsel1 sel1_level vdd 0

* whole macro
Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

* the same blocks without the mux and the buffer, from their own start-up
xcore 0 va vb vq2 r4top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ nd1 nd2 ntail trema_core
xmirror vdd vg va vb r4top ibias trema_mirror
xamp vdd 0 ibias nd1 nd2 ntail vg nbias trema_amp
xstartup vdd 0 vg va nd2 trema_startup
xtrim vdd 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ trim0 trim1 trim2 trim3 bare r4top trema_trim
Xbareload bare 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref bare xdut.va xdut.vb xdut.xstartup.kick va vb xstartup.kick
tran 0.05u 80u

* hand the waveforms to the measurement
let dut_va = v(xdut.va)
let dut_vb = v(xdut.vb)
let dut_kick = v(xdut.xstartup.kick)
let bare_va = v(va)
let bare_vb = v(vb)
let bare_kick = v(xstartup.kick)
wrdata testload.txt vref bare dut_va dut_vb dut_kick bare_va bare_vb bare_kick
.endc
.end
