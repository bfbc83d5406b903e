# MOS sizes inside the model's range

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set cells [file join [file dirname $here] cells]
source [file join $here report.tcl]

# Convert a SPICE size such as 10u or 0.13u to um
proc microns {text} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text -> value unit]} {
        error "size '$text' is not understood"
    }
    expr {$unit eq "u" ? $value : $value * 1e6}
}

# Check every MOS of one device list
proc check_cell {path} {
    set problems {}
    set count 0
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {![regexp {^(X\S+)\s.*\s(sg13_lv_[np]mos)\s(.*)$} $line -> name model parameters]} {
            continue
        }
        incr count
        set sizes [dict create ng 1]
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} [lindex [split $parameters ";"] 0]] {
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
set cases [file join [file dirname $here] build test_device_range]
file mkdir $cases
set channel [open [file join $cases edges.cir] w]
puts $channel "XA d g s b sg13_lv_nmos w=10u l=10u ng=1 m=1 ; inside"
puts $channel "XB d g s b sg13_lv_pmos w=20.2u l=0.13u ng=2 m=1 ; 10.1 um a finger"
puts $channel "XC d g s b sg13_lv_nmos w=0.15u l=10.5u ng=1 m=1 ; too long"
puts $channel "XD d g s b sg13_lv_pmos w=0.2u l=0.12u ng=1 m=1 ; too short"
puts $channel "XE d g s b sg13_lv_nmos w=2u l=1u ng=1 m=2 ; repeated by m"
puts $channel "XF d g s b sg13_lv_nmos l=1u ng=1 m=1 ; no width"
close $channel
lassign [check_cell [file join $cases edges.cir]] count problems
report "checker finds the five faulty devices of six" [expr {
    $count == 6 && [llength $problems] == 5 && ![string match "*XA*" $problems] ? {} : $problems}]

# Check the project's cells
foreach path [lsort [glob -directory $cells *.cir]] {
    lassign [check_cell $path] count problems
    if {$count == 0 && [file rootname [file tail $path]] ne "trema_core"} {
        lappend problems "no MOS found"
    }
    report "[file tail $path], $count MOS" $problems
}

finish
