* testoffset: pad against VREF after test-mode entry
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})

* mux on vref
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

* test mode from 30 us, after start-up, mux on vref
Vtest test_level 0 PWL(0 0 30u 0 30.001u {vdd})

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref pad xdut.va xdut.vb xdut.xstartup.kick
tran 0.2u 60u

* hand the waveforms to the measurement
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata testoffset.txt pad vref va vb kick
.endc
.end
