# Mismatch group netlist tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools breakdown.tcl]
set cases [file join $here cases breakdown]
set output [file join [file dirname $here] build test_breakdown]
source [file join $here report.tcl]

proc run {case} {
    set target [file join $::output $case]
    file delete -force $target
    set status [catch {
        exec [info nameofexecutable] $::script [file join $::cases $case] $target 2>@1
    } text]
    list $status $text
}

# List the instances of one written cell that still draw mismatch
proc drawing {case group cell} {
    set channel [open [file join $::output $case $group $cell.spice] r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set names {}
    set current ""
    set off 0
    foreach line [concat $lines {{}}] {
        if {![string match +* $line]} {
            if {$current ne "" && !$off} {
                lappend names $current
            }
            set current ""
            set off 0
            if {[regexp {^(X\S+)\s.*\s(\S+)\s} $line -> name]
                    && ![string match "*cparasitic*" $line]} {
                set current $name
            }
        }
        if {[string match "*mm_ok=0*" $line]} {
            set off 1
        }
    }
    lsort $names
}

proc expect_groups {case expected} {
    lassign [run $case] status text
    set problems {}
    if {$status} {
        lappend problems "script failed"
    }
    foreach {group cell names} $expected {
        if {$status} {
            break
        }
        set found [drawing $case $group $cell]
        if {$found ne [lsort $names]} {
            lappend problems "$group/$cell draws $found, expected [lsort $names]"
        }
    }
    report "$case: groups keep exactly their own devices" $problems $text
}

proc expect_failure {case pattern} {
    lassign [run $case] status text
    set problems {}
    if {!$status} {
        lappend problems "script passed"
    } elseif {![string match $pattern $text]} {
        lappend problems "message does not match '$pattern'"
    }
    report "$case: fails" $problems $text
}

puts "writing group netlists to $output"

# Check a known netlist
expect_groups good {
    all       trema_core {XQ1[1] XQ1[0] XQ2[0] XQD[0] XR1 XR2A XM1 XM2 XMD1 XMD2}
    hbt       trema_core {XQ1[1] XQ1[0] XQ2[0] XQD[0]}
    hbt       trema_amp  {}
    pair      trema_core {XM1 XM2 XMD1 XMD2}
    load      trema_amp  {XM3 XM4}
    load      trema_core {}
    mirror    trema_mirror {XMA XMB XMR XMI}
    resistors trema_core {XR1 XR2A}
    rest      trema_core {}
    rest      trema_amp  {XM6 XCC}
    rest      trema_mirror {}
    none      trema_amp  {}
}

# Check a continuation line and a device that sets mm_ok itself
set channel [open [file join $output good hbt trema_core.spice] r]
set text [read $channel]
close $channel
set problems {}
if {![regexp -line {^\+ l=2322u m=1 b=0 mm_ok=0$} $text]} {
    lappend problems "XR2A's continuation line lacks mm_ok=0"
}
if {![regexp -line {^XM2 .* mm_ok=0$} $text] || [string match "*mm_ok=1*" $text]} {
    lappend problems "XM2 keeps mm_ok=1"
}
report "good: mm_ok lands on the last line, and replaces the device's own" $problems $text

# Check the failures
expect_failure renamed "*group mirror: no name XMR in trema_mirror*"
expect_failure missing "*group load: no netlist *trema_amp.spice*"
expect_failure unknown "*XM6 uses sg13_lv_pmos_rf*"
expect_failure absent "*no netlists in*"

finish
