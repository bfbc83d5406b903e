* testinputs: pad against each mux input, test mode on
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vsupply supply 0 PWL(0 0 10u {vdd})
* board decoupling: without it ngspice stopped at a select edge at ss, -40 C, 1.32 V
Cdecouple vdd 0 10n

* test mode from 30 us, then vref for 40 us and va, vb and vq2 for 20 us each;
* 10 ns edges, because 1 ns edges stopped ngspice at fast, -40 C (timestep too small)
Vtest test_level 0 PWL(0 0 30u 0 30.01u {vdd})
Vsel0 sel0_level 0 PWL(0 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0 110u 0 110.01u {vdd})
Vsel1 sel1_level 0 PWL(0 0 90u 0 90.01u {vdd})

* selected input for the measurement
Vselected selected 0 PWL(0 0 70u 0 70.01u 1 90u 1 90.01u 2 110u 2 110.01u 3)

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref pad selected xdut.va xdut.vb xdut.vq2 xdut.xstartup.kick
tran 0.05u 130u

* hand the waveforms to the measurement
let in0 = v(vref)
let in1 = v(xdut.va)
let in2 = v(xdut.vb)
let in3 = v(xdut.vq2)
let sel = v(selected)
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
wrdata testinputs.txt pad in0 in1 in2 in3 sel va vb kick
.endc
.end
