* testmode: VREF while test mode is entered and left
.include ../spice/trema_analog.sp
.include board.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 2

* untrimmed code 1000, mux on vref
Xtrim3 trim3 vdd vdd 0 pin
Xtrim2 trim2 0 vdd 0 pin
Xtrim1 trim1 0 vdd 0 pin
Xtrim0 trim0 0 vdd 0 pin
Xsel0 sel0 0 vdd 0 pin
Xsel1 sel1 0 vdd 0 pin

* enter test mode at 60 us, leave at 120 us
Vtest test_level 0 PWL(0 0 60u 0 60.001u {vdd} 120u {vdd} 120.001u 0)
Xtest test_en test_level vdd 0 pin

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load
Xtester pad 0 tester

.control
set wr_singlescale
set wr_vecnames
save vref test_en xdut.va xdut.vb xdut.xstartup.kick
tran 0.05u 180u

* hand the waveforms to the measurement
let en = v(test_en)
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata testmode.txt vref en va vb kick
.endc
.end
