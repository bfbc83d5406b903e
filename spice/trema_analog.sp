* trema_analog
.include ../build/trema_core.spice
.include ../build/trema_mirror.spice
.include ../build/trema_amp.spice
.include ../build/trema_startup.spice
.include ../build/trema_trim.spice
.include ../build/trema_mux.spice
.include ../build/trema_buffer.spice

.subckt trema_analog vdd vss vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad

* reference core and its loop
xcore vss va vb vq2 r4top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ nd1 nd2 ntail trema_core
xmirror vdd vg va vb r4top ibias trema_mirror
xamp vdd vss ibias nd1 nd2 ntail vg nbias trema_amp
xstartup vdd vss vg va nd2 trema_startup

* static trim
xtrim vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ trim0 trim1 trim2 trim3 vref r4top trema_trim

* test path
xmux vdd vss vref va vb vq2 sel0 sel1 test_en muxout trema_mux
xbuffer vdd vss nbias test_en muxout pad trema_buffer
.ends
