* tester: the tester's procedure on trema
.include ../spice/trema.sp
.include board.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* supply through a stiff board, ramped by the tester pattern
* Behind the 2 ohm of the other benches ngspice stopped at the first clock edges, with the kit's
* standard cells alone too (timestep too small at node vdd), so the supply is 10 mohm here.
Rsupply supply vdd 10m
Cdecouple vdd 0 10n

* 5 fF from every node to ground, the order of a few microns of wire
* Without it ngspice stopped within the first clock edges (timestep too small at an HBT of the
* core), whatever the tolerances, step limit or integration method (doc/failures.rst). trtol = 3
* takes a quarter fewer time points through the clock edges than the project's trtol = 1.
.option cshunt=5f trtol=3

* KLU: the same readings as the default solver at tt, in 14 % less time
.option klu

* tester channels from tools/tester_pattern.tcl
.include ../build/tester_pattern.inc
Xclk clk clk_level vdd 0 pin
Xrst rst_n rst_n_level vdd 0 pin
Xkey key key_level vdd 0 pin
Xstep step step_level vdd 0 pin

* tester's average of the pad over the first read
Bfirst 0 first_mean I = v(first_read) * v(pad) / tester_read_time
Cfirst first_mean 0 1

* trim code from that reading, bit by bit
.func trim_code(reading) {min(15, max(0, 8 + nint((0.6 - max(reading, 0.3)) / (0.00494 * max(reading, 0.3)))))}
.func trim_bit(reading, weight) {floor(trim_code(reading) / weight) - 2 * floor(trim_code(reading) / (2 * weight))}

* trim pins at 1000 from power-up, then the code from the write on
* The code enters only through v(trim_write), so its jumps while the average builds up reach no
* node, and the average is held once the read ends.
Btrim3 trim3_level 0 V = v(vdd) * (1 - v(trim_write) + v(trim_write) * trim_bit(v(first_mean), 8))
Btrim2 trim2_level 0 V = v(vdd) * v(trim_write) * trim_bit(v(first_mean), 4)
Btrim1 trim1_level 0 V = v(vdd) * v(trim_write) * trim_bit(v(first_mean), 2)
Btrim0 trim0_level 0 V = v(vdd) * v(trim_write) * trim_bit(v(first_mean), 1)
Xtrim3 trim3 trim3_level vdd 0 pin
Xtrim2 trim2 trim2_level vdd 0 pin
Xtrim1 trim1 trim1_level vdd 0 pin
Xtrim0 trim0 trim0_level vdd 0 pin

Xdut vdd 0 vref trim0 trim1 trim2 trim3 clk rst_n key step pad trema
Xload vref 0 vref_load
Xtester pad 0 tester

.control
set wr_singlescale
set wr_vecnames
save vdd done read_mark vref pad xdut.test_en xdut.sel0 xdut.sel1 xdut.xanalog.va xdut.xanalog.vb xdut.xanalog.vq2 xdut.xanalog.xstartup.kick trim0 trim1 trim2 trim3
tran 0.05u $&tester_stop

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
let read = v(read_mark)
let t0 = v(trim0)
let t1 = v(trim1)
let t2 = v(trim2)
let t3 = v(trim3)
wrdata tester.txt pad in0 in1 in2 in3 en s0 s1 supply done va vb kick read t0 t1 t2 t3
.endc
.end
