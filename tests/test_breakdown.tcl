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
    mirror    trema_mirror {XMA XMA2 XMB XMR XMI}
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

# Check a core as the extraction writes it, with its devices numbered and its models in lower case
expect_groups extracted {
    all       trema_core {X0 X1 X2 X3 X4 X5 X6 X7}
    hbt       trema_core {X5 X6 X7}
    pair      trema_core {X2 X3 X4}
    resistors trema_core {X0 X1}
    rest      trema_core {}
    mirror    trema_core {}
}

# Check the mm_ok deck: every distinct device twice, with its own parameters
set channel [open [file join $output extracted mm_ok forms.sp] r]
set deck [read $channel]
close $channel
set problems {}
foreach {label pattern} {
    "HBT"               {XD\d+ c\d+ base 0 0 npn13g2 nx=1 mm_ok=}
    "resistor"          {XD\d+ r\d+ 0 0 rppd l=17.74u w=1u mm_ok=}
    "pair with areas"   {XD\d+ d\d+ gate 0 0 sg13_lv_nmos ad=4.375p as=4.375p l=10u pd=9.75u pre_layout=0 ps=9.75u w=8.75u mm_ok=}
    "dummy without"     {XD\d+ d\d+ gate 0 0 sg13_lv_nmos ad=8.75p as=0 l=10u pd=19.5u pre_layout=0 ps=0 w=8.75u mm_ok=}
    "load"              {XD\d+ d\d+ pgate supply supply sg13_lv_pmos l=10u m=1 ng=1 w=2u mm_ok=}
    "capacitor"         {XD\d+ c\d+ 0 cap_cmim l=40u m=1 w=40u mm_ok=}
} {
    foreach switch {0 1} {
        if {[llength [regexp -all -inline -line "^$pattern$switch\$" $deck]] != 1} {
            lappend problems "$label with mm_ok=$switch is not in the deck once"
        }
    }
}
if {[regexp -all -line {^XD} $deck] != 2 * 10} {
    lappend problems "[regexp -all -line {^XD} $deck] devices, expected 20 for 10 distinct ones"
}
if {[regexp -all -line {^meas tran if\d+[01] find i\(vs\d+[01]\) at=0.5u$} $deck] != 20} {
    lappend problems "not one measure a device"
}
report "extracted: the mm_ok deck holds each distinct device with mm_ok 0 and 1" $problems $deck

# Check the failures
expect_failure renamed "*group load: no name XM4 in trema_amp*"
expect_failure missing "*group load: no netlist *trema_amp.spice*"
expect_failure unknown "*XM6 uses sg13_lv_pmos_rf*"
expect_failure absent "*no netlists in*"

finish
