# Sweep table tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools sweep_table.tcl]
set cases [file join $here cases sweep_table]
set target [file join [file dirname $here] build test_sweep_table]
source [file join $here report.tcl]

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    list $status $output
}

proc check {label ok output} {
    report $label [expr {$ok ? {} : {unexpected result}}] $output
}

file delete -force $target
puts "writing tables to $target"

# Shares from signoff's sigmas, 3 and 4 mV against 5 mV
lassign [run breakdown [file join $cases runs] $target all hbt pair] status output
set table [expr {[file exists $target/breakdown.rst] ? [read [open $target/breakdown.rst]] : ""}]
check "breakdown shares 36 and 64 %" [expr {$status == 0
    && [regexp {hbt\s+40\s+3.00\s+36.0} $table]
    && [regexp {pair\s+12\s+4.00\s+64.0} $table]
    && [regexp {sum of groups\s+5.00\s+100.0} $table]}] $output

# Order of the groups does not change a share
lassign [run breakdown [file join $cases runs] $target pair all hbt] status output
set table [read [open $target/breakdown.rst]]
check "breakdown shares in another order" [expr {$status == 0
    && [regexp {hbt\s+40\s+3.00\s+36.0} $table] && [regexp {pair\s+12\s+4.00\s+64.0} $table]}] $output

# Missing and garbled runs
lassign [run breakdown [file join $cases runs] $target all hbt rest] status output
check "breakdown missing group fails" [expr {$status == 1 && [string match "*Error:*values.csv*" $output]}] $output
lassign [run breakdown [file join $cases runs] $target hbt] status output
check "breakdown without the full run fails" [expr {$status == 1}] $output
lassign [run breakdown [file join $cases garbled] $target all] status output
check "breakdown garbled sigma fails" [expr {$status == 1 && [string match "*no vref_sigma row*" $output]}] $output

# Crossings from signoff's table
lassign [run crossings [file join $cases crossings] $target] status output
check "crossings one row of three not met" [expr {$status == 0
    && [string match "*1 of 3 crossing rows not met*" $output]
    && [string match "*Settling at each crossing*" $output]}] $output
lassign [run crossings [file join $cases empty] $target] status output
check "crossings empty table fails" [expr {$status == 1}] $output
lassign [run crossings [file join $cases nothing] $target] status output
check "crossings missing table fails" [expr {$status == 1}] $output

finish
