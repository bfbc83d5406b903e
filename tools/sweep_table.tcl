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

proc breakdown {runs target groups} {
    set samples 40
    set sigmas {}
    set counts {}
    foreach group $groups {
        set text [read_text [file join $runs $group spec values.csv]]
        set sigma ""
        foreach line [lrange [split $text \n] 1 end] {
            if {[regexp {^vref_sigma,"tt, sigma of (\d+) samples",([^,]+),mV,} $line -> count value]} {
                set sigma $value
            }
        }
        if {$sigma eq ""} {
            fail "group $group: no vref_sigma row in values.csv"
        }
        if {$count != $samples} {
            puts "sweep_table: group $group has $count samples, not $samples"
        }
        dict set sigmas $group $sigma
        dict set counts $group $count
        puts [format "sweep_table: %-10s %.3f mV over %d samples" $group $sigma $count]
    }
    if {![dict exists $sigmas all]} {
        fail "no run with every group's mismatch (group all)"
    }
    set full [dict get $sigmas all]

    set rows {}
    set total 0.0
    dict for {group sigma} $sigmas {
        set share [expr {100.0 * ($sigma / $full) ** 2}]
        if {$group ne "all"} {
            set total [expr {$total + $share}]
        }
        lappend rows [list $group [dict get $counts $group] [format %.2f $sigma] \
            [format %.0f $share]]
    }
    lappend rows [list "sum of groups" "" [format %.2f [expr {$full * sqrt($total / 100.0)}]] \
        [format %.0f $total]]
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
