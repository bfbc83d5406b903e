* trema
.include trema_analog.sp
.include ../build/tmctl.spice

.subckt trema vdd vss vref trim0 trim1 trim2 trim3 clk rst_n key step pad

* test-mode controller, kit standard cells from the routed netlist
xcontrol vdd vss clk rst_n key step test_en sel0 sel1 tmctl

* reference and test path
xanalog vdd vss vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
.ends
