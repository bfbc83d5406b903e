* tester: the tester's procedure on trema
.include ../spice/trema.sp
.include board.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supply, 10 us ramp through a stiff board
* Behind the 2 ohm of the other benches ngspice stopped at the first clock edges, with the kit's
* standard cells alone too (timestep too small at node vdd), so the supply is 10 mohm here.
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 10m
Cdecouple vdd 0 10n

* 5 fF from every node to ground, the order of a few microns of wire
* Without it ngspice stopped within the first clock edges (timestep too small at an HBT of the
* core), whatever the tolerances, step limit or integration method (doc/failures.rst). trtol = 3
* takes a quarter fewer time points through the clock edges than the project's trtol = 1.
.option cshunt=5f trtol=3

* untrimmed code 1000
Xtrim3 trim3 vdd vdd 0 pin
Xtrim2 trim2 0 vdd 0 pin
Xtrim1 trim1 0 vdd 0 pin
Xtrim0 trim0 0 vdd 0 pin

* tester channels: reset released at 40 us, key clocked in from 41 us, steps at 75, 95 and 115 us
.include ../build/tester_pattern.inc
Xclk clk clk_level vdd 0 pin
Xrst rst_n rst_n_level vdd 0 pin
Xkey key key_level vdd 0 pin
Xstep step step_level vdd 0 pin

* end of the procedure, for the measurement
Vdone done 0 PWL(0 0 134u 0 134.01u 1)

Xdut vdd 0 vref trim0 trim1 trim2 trim3 clk rst_n key step pad trema
Xload vref 0 vref_load
Xtester pad 0 tester

.control
set wr_singlescale
set wr_vecnames
save vdd done vref pad xdut.test_en xdut.sel0 xdut.sel1 xdut.xanalog.va xdut.xanalog.vb xdut.xanalog.vq2 xdut.xanalog.xstartup.kick
tran 0.05u 135u

* hand the waveforms to the measurement
let en = v(xdut.test_en)
let s0 = v(xdut.sel0)
let s1 = v(xdut.sel1)
let in0 = v(vref)
let in1 = v(xdut.xanalog.va)
let in2 = v(xdut.xanalog.vb)
let in3 = v(xdut.xanalog.vq2)
let va = v(xdut.xanalog.va)
let vb = v(xdut.xanalog.vb)
let kick = v(xdut.xanalog.xstartup.kick)
let supply = v(vdd)
let done = v(done)
wrdata tester.txt pad in0 in1 in2 in3 en s0 s1 supply done va vb kick
.endc
.end
