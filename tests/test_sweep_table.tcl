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

# Write one bench's runs as signoff leaves them, a post.log a folder
proc write_runs {case runs} {
    set folder [file join $::target spread_cases $case]
    file delete -force $folder
    dict for {name text} $runs {
        file mkdir [file join $folder $name]
        set channel [open [file join $folder $name post.log] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

proc sample_runs {values} {
    set runs [dict create tt "vref_mv = 600.5"]
    set sample 0
    foreach value $values {
        dict set runs tt_sample_[incr sample] "vref_mv = $value"
    }
    return $runs
}

proc spread_table {} {
    set path [file join $::target spread spread.rst]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Known spread, 596 to 604 mV in steps of 2 mV: sigma sqrt(10), and 2 mV over three of them
set runs [write_runs known [sample_runs {596 598 600 602 604}]]
lassign [run spread $runs vref_mv [file join $target spread] 5 3 3-5] status output
set table [spread_table]
check "spread of five samples, of the first three and of the last three" [expr {$status == 0
    && [regexp {1 to 5\s+600.000\s+3.162\s+1.118\s+596.000\s+604.000\s+9.487} $table]
    && [regexp {1 to 3\s+598.000\s+2.000\s+1.000\s+596.000\s+600.000\s+6.000} $table]
    && [regexp {3 to 5\s+602.000\s+2.000\s+1.000\s+600.000\s+604.000\s+6.000} $table]
    && [regexp {nominal\s+600.500} $table]}] $output

# Twice the deviations give twice the sigma, and the range does not follow the sample order
set runs [write_runs doubled [sample_runs {608 592 600 596 604}]]
lassign [run spread $runs vref_mv [file join $target spread] 5] status output
set table [spread_table]
check "spread of doubled deviations in another order" [expr {$status == 0
    && [regexp {1 to 5\s+600.000\s+6.325\s+2.236\s+592.000\s+608.000} $table]}] $output
set runs [write_runs reversed [sample_runs {592 608 600 604 596}]]
lassign [run spread $runs vref_mv [file join $target spread] 5] status output
set table [spread_table]
check "spread with the extremes swapped" [expr {$status == 0
    && [regexp {1 to 5\s+600.000\s+6.325\s+2.236\s+592.000\s+608.000} $table]}] $output

# Missing and garbled runs
set good [sample_runs {596 598 600 602 604}]
set cases [list \
    "a gap in the samples" [dict replace [dict remove $good tt_sample_4] tt_sample_6 "vref_mv = 600"] \
        {*no sample 4*} \
    "a missing sample" [dict remove $good tt_sample_4] {*4 samples, expected 5*} \
    "a sample too many" [dict replace $good tt_sample_6 "vref_mv = 600"] {*6 samples, expected 5*} \
    "no nominal run" [dict remove $good tt] {*no file*tt/post.log*} \
    "a missing figure" [dict replace $good tt_sample_2 "pad_mv = 600"] {*vref_mv is given 0 times*} \
    "a figure given twice" [dict replace $good tt_sample_2 "vref_mv = 598\nvref_mv = 598"] {*given 2 times*} \
    "a garbled figure" [dict replace $good tt_sample_3 "vref_mv = 6OO"] {*is not a number*} \
    "a NaN figure" [dict replace $good tt_sample_3 "vref_mv = nan"] {*is not a number*} \
    "a garbled line" [dict replace $good tt_sample_5 "vref_mv: 604"] {*is not 'name = value'*} \
    "an empty log" [dict replace $good tt_sample_1 ""] {*given 0 times*} \
    "samples of two corners" [dict replace $good slow_sample_1 "vref_mv = 600"] {*samples of 2 corners*}]
foreach {label runs pattern} $cases {
    set folder [write_runs [string map {" " _} $label] $runs]
    lassign [run spread $folder vref_mv [file join $target spread_failed] 5] status output
    check "spread with $label fails" [expr {$status == 1 && [string match $pattern $output]}] $output
}
lassign [run spread [file join $target spread_cases nothing] vref_mv [file join $target spread] 5] status output
check "spread without a run folder fails" [expr {$status == 1 && [string match "*no run folder*" $output]}] $output
lassign [run spread [write_runs known [sample_runs {596 598 600 602 604}]] vref_mv \
    [file join $target spread] 5 1] status output
check "spread over one sample fails" [expr {$status == 1 && [string match "*two samples or more*" $output]}] $output
set runs [write_runs known [sample_runs {596 598 600 602 604}]]
lassign [run spread $runs vref_mv [file join $target spread] 5 4-6] status output
check "spread of a span beyond the samples fails" [expr {$status == 1
    && [string match "*5 samples, expected 6*" $output]}] $output
lassign [run spread $runs vref_mv [file join $target spread] 5 first] status output
check "spread of a garbled span fails" [expr {$status == 1 && [string match "*neither a sample count*" $output]}] $output

# mm_ok over three seeds, as ngspice prints its measures
proc write_logs {case seeds} {
    set folder [file join $::target mm_ok_cases $case]
    file delete -force $folder
    file mkdir $folder
    set paths {}
    set seed 0
    foreach text $seeds {
        set path [file join $folder seed[incr seed].log]
        set channel [open $path w]
        puts $channel $text
        close $channel
        lappend paths $path
    }
    return $paths
}

proc seed_log {seed {still 2e-05}} {
    format "if11                =  %s\nif10                =  1e-05\nif21                =  -%d.5e-06\nif20                =  %s" \
        [expr {1e-05 + $seed * 1e-08}] $seed $still
}

lassign [run mm_ok {*}[write_logs honoured [list [seed_log 1] [seed_log 2] [seed_log 3]]]] status output
check "mm_ok honoured by two devices" [expr {$status == 0
    && [regexp {if1  mm_ok=0 1e-05 1e-05 1e-05, mm_ok=1 \S+ \S+ \S+: honours mm_ok} $output]
    && [regexp {if2 .*: honours mm_ok} $output]}] $output
lassign [run mm_ok {*}[write_logs ignored [list [seed_log 1] [seed_log 2 3e-05] [seed_log 3]]]] status output
check "mm_ok ignored by one device fails" [expr {$status == 1
    && [regexp {if2 .*: FAILS} $output] && [string match "*1 devices ignore mm_ok*" $output]}] $output
lassign [run mm_ok {*}[write_logs drawn_once [list [seed_log 1] [seed_log 1] [seed_log 3]]]] status output
check "mm_ok with a draw repeated over seeds fails" [expr {$status == 1
    && [regexp {if1 .*: FAILS} $output]}] $output
lassign [run mm_ok {*}[write_logs unmeasured [list [seed_log 1] "if11 = 1e-05\nif10 = 1e-05" [seed_log 3]]]] status output
check "mm_ok with a device missing at one seed fails" [expr {$status == 1
    && [string match "*not measured at every seed*" $output]}] $output
lassign [run mm_ok {*}[write_logs empty [list "Error: no such vector" "" ""]]] status output
check "mm_ok with no device measured fails" [expr {$status == 1
    && [string match "*no device measured*" $output]}] $output
lassign [run mm_ok {*}[write_logs garbled [list [seed_log 1] "if11 = nan\nif10 = 1e-05" [seed_log 3]]]] status output
check "mm_ok with a garbled value fails" [expr {$status == 1
    && [string match "*is not a number*" $output]}] $output
lassign [run mm_ok [file join $target mm_ok_cases nothing seed1.log] [file join $target mm_ok_cases nothing seed2.log]] \
    status output
check "mm_ok without logs fails" [expr {$status == 1 && [string match "*no file*" $output]}] $output

finish
