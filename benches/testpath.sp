* testpath: pad against VREF, test mode on
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})

* mux on vref
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

* test mode from 30 us, mux on vref
Vtest test_level 0 PWL(0 0 30u 0 30.001u {vdd})

* selected input for the measurement
Vselected selected 0 0

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref pad selected xdut.va xdut.vb xdut.vq2 xdut.xstartup.kick
tran 0.05u 75u

* hand the waveforms to the measurement
let in0 = v(vref)
let in1 = v(xdut.va)
let in2 = v(xdut.vb)
let in3 = v(xdut.vq2)
let sel = v(selected)
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata testpath.txt pad in0 in1 in2 in3 sel va vb kick
.endc
.end
