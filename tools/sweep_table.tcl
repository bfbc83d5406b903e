# Sweep result tables

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] rst_table.tcl]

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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    puts "sweep_table: wrote $path"
}

# Copy signoff's own table of the crossings, which holds each row's status
proc crossings {runs target} {
    set text [read_text [file join $runs table.md]]
    set rows [lsearch -all -inline -regexp [split $text \n] {^\| (?!Row |---)}]
    if {[llength $rows] == 0} {
        fail "no rows in [file join $runs table.md]"
    }
    set missed [lsearch -all -inline -not -regexp $rows {\| met[^|]*\|$}]
    write_file [file join $target crossings.md] $text
    puts "sweep_table: [llength $missed] of [llength $rows] crossing rows not met"
    foreach row $missed {
        puts "sweep_table: $row"
    }
}

# Read the sigma that signoff gives one group's run, and its sample count
proc group_sigma {runs group} {
    set path [file join $runs $group spec values.csv]
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {[regexp {^vref_sigma,"[^"]*sigma of (\d+) samples",([^,]+),mV,} $line -> count value]} {
            return [list $count [scan $value %g]]
        }
    }
    fail "$path: no vref_sigma row"
}

# Compare each group's variance with that of the full run
proc breakdown {runs target groups} {
    if {"all" ni $groups} {
        fail "no run with every group's mismatch (group all)"
    }
    lassign [group_sigma $runs all] -> full_sigma
    if {$full_sigma <= 0} {
        fail "the full run's sigma is $full_sigma"
    }

    set rows {}
    set total 0.0
    foreach group $groups {
        lassign [group_sigma $runs $group] count group_sigma
        set share [expr {100.0 * ($group_sigma / $full_sigma) ** 2}]
        if {$group ne "all"} {
            set total [expr {$total + $share}]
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
            if {[llength $argv] != 3} {
                fail "usage: tclsh tools/sweep_table.tcl crossings RUNS TARGET"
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
