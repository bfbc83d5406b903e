# Routed test-mode controller as a subcircuit of kit cells
#
# Run as: yosys -c tools/tmctl_spice.tcl, with TMCTL_NETLIST (the flow's routed 6_final.v),
# TMCTL_DEF (its 6_final.def), TMCTL_SPICE (the subcircuit to write) and STDCELL_SPICE (the kit's
# cell netlist) set.

foreach name {TMCTL_NETLIST TMCTL_DEF TMCTL_SPICE STDCELL_SPICE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set netlist $::env(TMCTL_NETLIST)
set placement $::env(TMCTL_DEF)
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

# Physical-only cells carry no function and are left out; antenna diodes stay
proc physical_only {cell} {
    regexp -nocase {^sg13g2_(fill|decap|tap)} $cell
}

# Count the functional cells that the router placed
set channel [open $placement r]
set placed 0
set in_components 0
foreach line [split [read $channel] \n] {
    if {[regexp {^COMPONENTS\s} $line]} {
        set in_components 1
    } elseif {[regexp {^END COMPONENTS} $line]} {
        set in_components 0
    } elseif {$in_components && [regexp {^\s*-\s+\S+\s+(\S+)} $line -> cell]} {
        if {![physical_only $cell]} {
            incr placed
        }
    }
}
close $channel
if {$placed == 0} {
    error "no functional cell in the COMPONENTS of $placement"
}

# Check every cell of the routed netlist against the kit
set channel [open $netlist r]
set kept 0
set dropped 0
foreach line [split [read $channel] \n] {
    if {![regexp {^\s*(sg13g2_\S+)\s+\S} $line -> cell]} {
        continue
    }
    if {[physical_only $cell]} {
        incr dropped
    } elseif {![dict exists $cells $cell]} {
        error "$cell in $netlist has no subcircuit in $library"
    } else {
        incr kept
    }
}
close $channel
if {$kept != $placed} {
    error "$netlist holds $kept functional cells, $placement places $placed"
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
yosys delete t:sg13g2_fill* t:sg13g2_decap* t:sg13g2_tap*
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
if {[llength $instances] != $kept} {
    error "tmctl holds [llength $instances] cells after flattening, $netlist $kept"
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
puts "wrote $output with [llength $instances] cells of $netlist, $dropped physical-only cells left out"
