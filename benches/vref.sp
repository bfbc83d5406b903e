* vref: VREF after a supply ramp
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supply, 10 us ramp through the board
Vsupply supply 0 PWL(0 0 10u {vdd})

* test mode off
Vtest test_level 0 0
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref xdut.va xdut.vb xdut.xstartup.kick
tran 0.2u 100u

* hand the waveforms to the measurement
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata vref.txt vref va vb kick
.endc
.end
