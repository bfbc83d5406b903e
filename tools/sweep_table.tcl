# Sweep result tables

package require Tcl 8.6

proc fail {message} {
    return -code error -errorcode {SWEEP FAIL} $message
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# Write a table in reStructuredText's simple form
proc rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        lappend lines [string trimright [join [lmap width $widths cell $row {
            format "%-*s" $width $cell
        }] "  "]]
    }
    lappend lines $rule
    join $lines \n
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "sweep_table: wrote $path"
}

# Read the [[spec]] rows of a configuration (only the keys used here)
proc read_specs {path} {
    set specs {}
    set current ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend specs $current
            }
            set current [expr {$line eq {[[spec]]} ? {kind spec} : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            name - figure - unit {
                dict set current $key [string trim $value {"}]
            }
            min - max {
                dict set current $key $value
            }
            corners {
                dict set current corners [regexp -all -inline {[\w.]+} $value]
            }
        }
    }
    if {$current ne ""} {
        lappend specs $current
    }
    return $specs
}

# Read the figures, or the reason for none, from one run
proc read_run {folder} {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        set log [file join $folder run.log]
        set reason "no post.log"
        if {[file isfile $log]} {
            set errors [lsearch -all -inline -regexp [split [read_text $log] \n] {(?i)error}]
            if {[llength $errors] > 0} {
                set reason "ngspice: [string trim [lindex $errors 0]]"
            }
        }
        return [list figures {} reason $reason]
    }
    set figures {}
    set reason ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^(not running|Error): (.*)$} $line -> kind text]} {
            set reason "$kind: $text"
        }
    }
    list figures $figures reason $reason
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    }
    if {[dict exists $spec min]} {
        return "at least [dict get $spec min]$unit"
    }
    return "at most [dict get $spec max]$unit"
}

proc judge {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return missed
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return missed
    }
    return met
}

proc crossings {config runs target} {
    set header {Crossing Bench Figure Limit Verdict}
    set rows {}
    set csv [list "corner,bench,figure,value,unit,limit,verdict,reason"]
    set missed 0
    set absent 0
    foreach spec [read_specs $config] {
        lassign [split [dict get $spec figure] .] bench name
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        foreach corner [dict get $spec corners] {
            # Take the corner's own folder, or the one named after its point (psrr at 1.08 V)
            set folders [glob -nocomplain -type d -directory [file join $runs $bench] $corner]
            if {[llength $folders] == 0} {
                set folders [glob -nocomplain -type d -directory [file join $runs $bench] \
                    ${corner}_vdd*]
            }
            if {[llength $folders] > 1} {
                fail "[llength $folders] run folders for $bench at $corner in $runs"
            }
            if {[llength $folders] == 0} {
                incr absent
                set run {figures {} reason "not run"}
            } else {
                set run [read_run [lindex $folders 0]]
            }
            set figures [dict get $run figures]
            set reason [dict get $run reason]
            if {[dict exists $figures $name]} {
                set value [dict get $figures $name]
                set verdict [judge $spec $value]
                set shown [format "%.2f %s" $value $unit]
            } else {
                set value ""
                set verdict missed
                set shown [lindex [split $reason :] 0]
            }
            if {$verdict eq "missed"} {
                incr missed
            }
            lappend rows [list $corner $bench [string trim $shown] [limit_text $spec] $verdict]
            lappend csv [join [list $corner $bench $name $value $unit \
                [limit_text $spec] $verdict "\"[string map {\" '} $reason]\""] ,]
            puts "sweep_table: $corner $bench $shown $verdict $reason"
        }
    }
    write_file [file join $target crossings.csv] [join $csv \n]
    write_file [file join $target crossings.rst] [rst_table $header $rows]
    puts "sweep_table: $missed of [llength $rows] crossings missed"
    if {$absent > 0} {
        fail "$absent runs are missing"
    }
}

# Read each sample's VREF of one group's run
proc sample_values {runs group} {
    set values {}
    foreach path [glob -nocomplain [file join $runs $group spec vref tt_sample_* post.log]] {
        regexp {tt_sample_(\d+)} $path -> sample
        if {[regexp -line {^vref_mv = (\S+)$} [read_text $path] -> value]} {
            dict set values $sample $value
        }
    }
    return $values
}

proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "sigma of $count values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {sqrt($squares / ($count - 1))}
}

# Compare each group's variance with that of the full run
proc breakdown {runs target groups} {
    set samples 40
    if {"all" ni $groups} {
        fail "no run with every group's mismatch (group all)"
    }
    set full [sample_values $runs all]
    set full_sigma [sigma [dict values $full]]

    set rows {}
    set total 0.0
    foreach group $groups {
        set values [sample_values $runs $group]
        set count [dict size $values]
        if {$count < 2} {
            puts "sweep_table: group $group has $count finished samples, left out"
            lappend rows [list $group $count "" ""]
            continue
        }
        set group_sigma [sigma [dict values $values]]
        set share [expr {100.0 * ($group_sigma / $full_sigma) ** 2}]
        if {$group ne "all"} {
            set total [expr {$total + $share}]
        }
        if {$count != $samples} {
            puts "sweep_table: group $group has $count of $samples samples"
        }
        puts [format "sweep_table: %-10s %.3f mV over %d samples, %.1f %% of the variance" \
            $group $group_sigma $count $share]
        lappend rows [list $group $count [format %.2f $group_sigma] [format %.1f $share]]
    }
    lappend rows [list "sum of groups" "" [format %.2f [expr {$full_sigma * sqrt($total / 100.0)}]] \
        [format %.1f $total]]
    write_file [file join $target breakdown.rst] \
        [rst_table {Group Samples {Sigma (mV)} {Share of variance (%)}} $rows]
}

# Check that mm_ok=0 holds a device still over seeds, and mm_ok=1 does not
proc mm_ok {paths} {
    set draws {}
    foreach path $paths {
        foreach line [split [read_text $path] \n] {
            if {[regexp {^(i[a-z])([01])\s*=\s*(\S+)} $line -> device switch value]} {
                dict lappend draws $device$switch $value
            }
        }
    }
    set problems 0
    foreach device {ic in ip iq ir} {
        foreach switch {0 1} {
            if {![dict exists $draws $device$switch]
                    || [llength [dict get $draws $device$switch]] != [llength $paths]} {
                fail "$device$switch: not measured at every seed"
            }
        }
        set still [llength [lsort -unique [dict get $draws ${device}0]]]
        set drawn [llength [lsort -unique [dict get $draws ${device}1]]]
        set verdict [expr {$still == 1 && $drawn == [llength $paths] ? "honours mm_ok" : "FAILS"}]
        if {$verdict eq "FAILS"} {
            incr problems
        }
        puts [format "sweep_table: %s  mm_ok=0 %s, mm_ok=1 %s: %s" $device \
            [dict get $draws ${device}0] [dict get $draws ${device}1] $verdict]
    }
    if {$problems > 0} {
        fail "$problems device kinds ignore mm_ok"
    }
}

try {
    lassign $argv mode
    switch -- $mode {
        crossings {
            if {[llength $argv] != 4} {
                fail "usage: tclsh tools/sweep_table.tcl crossings CONFIG RUNS TARGET"
            }
            crossings {*}[lrange $argv 1 end]
        }
        breakdown {
            if {[llength $argv] < 4} {
                fail "usage: tclsh tools/sweep_table.tcl breakdown RUNS TARGET GROUP..."
            }
            breakdown [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
        }
        mm_ok {
            mm_ok [lrange $argv 1 end]
        }
        default {
            fail "usage: tclsh tools/sweep_table.tcl crossings|breakdown|mm_ok ..."
        }
    }
} on error message {
    puts stderr "Error: $message"
    exit 1
}
