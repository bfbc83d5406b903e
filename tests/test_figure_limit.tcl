# Figure limit tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools figure_limit.tcl]
set cases [file join $here cases figure_limit]
source [file join $here report.tcl]

proc run {file name limit} {
    set status [catch {exec [info nameofexecutable] $::script [file join $::cases $file] $name $limit} output]
    list $status $output
}

proc expect {label file name limit passes} {
    lassign [run $file $name $limit] status output
    set problems {}
    if {$passes && $status} {
        lappend problems "failed: $output"
    } elseif {!$passes && !$status} {
        lappend problems "passed: $output"
    }
    report $label $problems
}

puts "figure_limit"
expect "figure under its limit" good.txt error_mv 5 1
expect "same figure over a limit of half of it" good.txt error_mv 0.087 0
expect "a larger figure read, not the first" good.txt error_in3_mv 0.2 1
expect "larger figure against a smaller limit" good.txt error_in3_mv 0.15 0
expect "missing file" none.txt error_mv 5 0
expect "missing figure" good.txt offset_mv 5 0
expect "figure given twice" twice.txt error_mv 5 0
expect "garbled line" garbled.txt error_mv 5 0
expect "value not a number" nan_value.txt error_mv 5 0
expect "limit not a number" good.txt error_mv five 0
finish
