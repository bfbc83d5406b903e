* heavy_testmode: VREF while test mode is entered and left, vref at its largest load, 5 pF
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})

* mux on vref
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

* enter test mode at 60 us, leave at 100 us
Vtest test_level 0 PWL(0 0 60u 0 60.001u {vdd} 100u {vdd} 100.001u 0)

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_heavy

.control
set wr_singlescale
set wr_vecnames
save vref test_en xdut.va xdut.vb xdut.xstartup.kick
tran 0.05u 140u

* hand the waveforms to the measurement
let en = v(test_en)
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata heavy_testmode.txt vref en va vb kick
.endc
.end
