* drift: VREF over temperature, box method
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.08

Vsupply supply 0 {vdd}

* test mode off
Vtest test_level 0 0
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

* start the operating point near the working state; where Newton iteration from there fails,
* the operating point comes from a transient with the supplies ramped over 20 us and held to
* 40 us (optran below), which is the circuit's own start-up. gmin and source stepping are left
* out: they end in states that are not the working one. KLU solves faster than Sparse here.
.option klu
.nodeset v(xdut.vg)={vdd-0.64} v(xdut.nd1)={vdd-0.45} v(xdut.nd2)={vdd-0.45} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6
+ v(xdut.ibias)=0.43 v(xdut.nbias)=0.43 v(xdut.muxout)=0 v(pad)=0

.control
optran 1 0 0 10n 40u 20u
set wr_singlescale
save vref xdut.va xdut.vb xdut.xstartup.kick

* one operating point a temperature, each from its own start-up: a dc sweep over
* temperature carries each point over from the last, and its Newton steps stop short
* of the solution in this high-gain loop (see doc/failures.rst); 15 C apart puts the
* box within 0.1 ppm/C of a finer sweep for a parabolic bow
set wr_vecnames
foreach celsius -40 -25 -10 5 20 35 50 65 80 95 105
  option temp=$celsius
  op
  let temp = $celsius
  let va = v(xdut.va)
  let vb = v(xdut.vb)
  let kick = v(xdut.xstartup.kick)
  wrdata drift.txt temp vref va vb kick
  echo drift: point at $celsius C done
  * later points add rows under the first header
  unset wr_vecnames
  set appendwrite
end
.endc
.end
