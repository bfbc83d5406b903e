# Test-mode controller as a subcircuit of kit cells
#
# Run as: yosys -c tools/tmctl_spice.tcl, with TMCTL_NETLIST (the flow's synthesised netlist),
# TMCTL_SPICE (the subcircuit to write) and STDCELL_SPICE (the kit's cell netlist) set.

foreach name {TMCTL_NETLIST TMCTL_SPICE STDCELL_SPICE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set netlist $::env(TMCTL_NETLIST)
set output $::env(TMCTL_SPICE)
set library $::env(STDCELL_SPICE)
set work [file rootname $output]_yosys
file mkdir $work

# Read the kit's pin order
set channel [open $library r]
set cells {}
foreach line [split [read $channel] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cells $cell [regexp -all -inline {\S+} $pins]
    }
}
close $channel
if {[dict size $cells] == 0} {
    error "no subcircuit in $library"
}

# Write blackbox stubs in that order, supplies included
set stubs [file join $work stubs.v]
set channel [open $stubs w]
dict for {cell pins} $cells {
    puts $channel "(* blackbox *)"
    puts $channel "module $cell ([join $pins {, }]);"
    foreach pin $pins {
        puts $channel "    inout $pin;"
    }
    puts $channel "endmodule"
}
close $channel

# Wrap the netlist with scalar ports and supplies
set wrapper [file join $work wrapper.v]
set channel [open $wrapper w]
puts $channel {module tmctl (vdd, vss, clk, rst_n, key, step, test_en, sel0, sel1);
    inout vdd;
    inout vss;
    input clk;
    input rst_n;
    input key;
    input step;
    output test_en;
    output sel0;
    output sel1;

    tmctl_core core (.clk(clk), .rst_n(rst_n), .key(key), .step(step), .test_en(test_en),
                     .sel({sel1, sel0}));
endmodule}
close $channel

yosys read_verilog $stubs
yosys read_verilog $netlist
yosys rename tmctl tmctl_core
yosys read_verilog $wrapper
yosys hierarchy -check -top tmctl
yosys flatten -noscopeinfo
yosys opt_clean -purge
yosys hierarchy -top tmctl
yosys rename -hide tmctl/c:*
yosys rename -enumerate -pattern cell% tmctl/c:*

# Join every cell's supply pins to the ports
yosys cd tmctl
set list [file join $work cells.txt]
yosys tee -q -o $list select -list t:sg13g2_*
set channel [open $list r]
set instances {}
foreach line [split [read $channel] \n] {
    if {[regexp {^tmctl/(\S+)$} $line -> instance]} {
        lappend instances $instance
    }
}
close $channel
if {[llength $instances] == 0} {
    error "no cell in tmctl"
}
foreach instance $instances {
    yosys connect -port $instance VDD vdd
    yosys connect -port $instance VSS vss
}
yosys cd ..

# Clear the top mark, which would make write_spice leave out .SUBCKT
yosys setattr -mod -unset top tmctl

yosys check -assert
yosys write_spice -big_endian -neg vss -pos vdd $output
puts "wrote $output with [llength $instances] cells"
