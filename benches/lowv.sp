* lowv: start-up at 1.08 V, then a step to 1.32 V
.include ../spice/trema_analog.sp
.include board.inc
.include macro.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.08

* ramp to the corner's supply, hold, then step to the top of the range
Vsupply supply 0 PWL(0 0 10u {vdd} 60u {vdd} 61u 1.32)

* test mode off
Vtest test_level 0 0
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load

.control
set wr_singlescale
set wr_vecnames
save vref vdd xdut.va xdut.vb xdut.xstartup.kick
save @n.xdut.xmirror.xma.nsg13_lv_pmos[vds] @n.xdut.xmirror.xma.nsg13_lv_pmos[vdss]
save @n.xdut.xmirror.xmb.nsg13_lv_pmos[vds] @n.xdut.xmirror.xmb.nsg13_lv_pmos[vdss]

* the input pair's fingers have no fixed names in the extracted core: stop
* once, 1 us before the step, write every device's vds and vdss, and go on
stop when time > 59u
tran 0.2u 110u
show n : vds vdss > lowv_pair.txt
let pair_time = time[length(time) - 1]
echo "time $&pair_time" > lowv_pair_time.txt
delete all
resume

* hand the waveforms to the measurement, PSP gives magnitudes for the PMOS legs
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
let sda = @n.xdut.xmirror.xma.nsg13_lv_pmos[vds]
let ssa = @n.xdut.xmirror.xma.nsg13_lv_pmos[vdss]
let sdb = @n.xdut.xmirror.xmb.nsg13_lv_pmos[vds]
let ssb = @n.xdut.xmirror.xmb.nsg13_lv_pmos[vdss]
wrdata lowv.txt vref va vb kick vdd sda ssa sdb ssb
.endc
.end
