# MOS sizes inside the model's range

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here report.tcl]

# Convert a SPICE size such as 10u or 0.13u to um
proc microns {text} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text -> value unit]} {
        error "size '$text' is not understood"
    }
    expr {$unit eq "u" ? $value : $value * 1e6}
}

# Check every MOS of one netlist
proc check_cell {path} {
    set problems {}
    set count 0
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s.*\s(sg13_lv_[np]mos)\s(.*)$} $line -> name model parameters]} {
            continue
        }
        incr count
        set sizes [dict create ng 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
            dict set sizes $key $value
        }
        if {![dict exists $sizes w] || ![dict exists $sizes l]} {
            lappend problems "$name has no w or l"
            continue
        }
        set length [microns [dict get $sizes l]]
        set finger [expr {[microns [dict get $sizes w]] / [dict get $sizes ng]}]
        if {$length < 0.13 - 1e-9 || $length > 10 + 1e-9} {
            lappend problems "$name: l = $length um"
        }
        if {$finger < 0.15 - 1e-9 || $finger > 10 + 1e-9} {
            lappend problems "$name: $finger um a finger"
        }
        if {[dict exists $sizes m] && [dict get $sizes m] != 1} {
            lappend problems "$name: m = [dict get $sizes m]"
        }
    }
    list $count $problems
}

# Check the checker on sizes just inside and just outside the range
set cases [file join $root build test_device_range]
file mkdir $cases
set channel [open [file join $cases edges.spice] w]
puts $channel ".subckt edges d g s b"
puts $channel "XA d g s b sg13_lv_nmos w=10u l=10u ng=1 m=1"
puts $channel "XB d g s b sg13_lv_pmos w=20.2u l=0.13u ng=2 m=1"
puts $channel "XC d g s b sg13_lv_nmos w=0.15u l=10.5u ng=1 m=1"
puts $channel "XD d g s b sg13_lv_pmos w=0.2u l=0.12u ng=1 m=1"
puts $channel "XE d g s b sg13_lv_nmos w=2u l=1u ng=1 m=2"
puts $channel "XF d g s b sg13_lv_nmos l=1u ng=1 m=1"
puts $channel "XG d g s b sg13_lv_pmos w=1u\n+ l=12u ng=1 m=1"
puts $channel ".ends"
close $channel
lassign [check_cell [file join $cases edges.spice]] count problems
report "checker finds the six faulty devices of seven" [expr {
    $count == 7 && [llength $problems] == 6 && ![string match "*XA*" $problems] ? {} : $problems}]

# Check the netlist of every cell
foreach schematic [lsort [glob -directory [file join $root cells] *.sch]] {
    set cell [file rootname [file tail $schematic]]
    set path [file join $root build $cell.spice]
    if {![file readable $path]} {
        report $cell [list "no netlist $path"]
        continue
    }
    lassign [check_cell $path] count problems
    if {$count == 0} {
        lappend problems "no MOS found"
    }
    report "$cell.spice, $count MOS" $problems
}

finish
