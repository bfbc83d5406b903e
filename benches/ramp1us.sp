* ramp1us: VREF settling after a 1 us supply ramp
.include ../spice/trema_analog.sp
.include board.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supply, 1 us ramp through the board
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 2

* untrimmed code 1000, test mode off
Xtrim3 trim3 vdd vdd 0 pin
Xtrim2 trim2 0 vdd 0 pin
Xtrim1 trim1 0 vdd 0 pin
Xtrim0 trim0 0 vdd 0 pin
Xtest test_en 0 vdd 0 pin
Xsel0 sel0 0 vdd 0 pin
Xsel1 sel1 0 vdd 0 pin

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load
Xtester pad 0 tester

.control
set wr_singlescale
set wr_vecnames
save vref vdd xdut.va xdut.vb xdut.xstartup.kick
tran 0.05u 100u

* hand the waveforms to the measurement
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata ramp1us.txt vref va vb kick vdd
.endc
.end
