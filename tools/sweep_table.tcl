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
    if {[llength $paths] < 2} {
        fail "mm_ok needs the logs of two seeds or more"
    }
    set draws {}
    set devices {}
    foreach path $paths {
        foreach line [split [read_text $path] \n] {
            if {[regexp {^(i[a-z0-9]+)([01])\s*=\s*(\S+)} $line -> device switch value]} {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                    fail "$path: $device$switch = $value is not a number"
                }
                dict lappend draws $device$switch $value
                dict set devices $device 1
            }
        }
    }
    if {[dict size $devices] == 0} {
        fail "no device measured in [join $paths {, }]"
    }
    set problems 0
    foreach device [lsort -dictionary [dict keys $devices]] {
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
        fail "$problems devices ignore mm_ok"
    }
}

# Read the one figure that a run's post script printed
proc run_figure {path figure} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            fail "$path: '$line' is not 'name = value'"
        }
        if {$name eq $figure} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "$path: $figure is given [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path: $figure = $value is not a number"
    }
    scan $value %g
}

# Sort a bench's run folders into one nominal run and its numbered samples
proc sample_runs {runs} {
    if {![file isdirectory $runs]} {
        fail "no run folder $runs"
    }
    set corners {}
    set samples {}
    foreach folder [glob -nocomplain -types d -directory $runs *] {
        if {[regexp {^(.+)_sample_([0-9]+)$} [file tail $folder] -> corner sample]} {
            dict set corners $corner 1
            dict set samples [scan $sample %d] [file join $folder post.log]
        }
    }
    if {[dict size $corners] != 1} {
        fail "$runs: samples of [dict size $corners] corners, expected one"
    }
    set corner [lindex [dict keys $corners] 0]
    list [file join $runs $corner post.log] $samples
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create mean $mean sigma $sigma error [expr {$sigma / sqrt(2.0 * ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]
}

# Mean, sigma and range of one figure over each span of samples, FIRST-LAST or the first COUNT
proc spread {runs figure target spans} {
    lassign [sample_runs $runs] nominal_path samples
    set total [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    if {[dict size $samples] != $total} {
        fail "$runs: [dict size $samples] samples, expected $total"
    }
    set values {}
    for {set sample 1} {$sample <= $total} {incr sample} {
        if {![dict exists $samples $sample]} {
            fail "$runs: no sample $sample"
        }
        lappend values [run_figure [dict get $samples $sample] $figure]
    }
    set nominal [run_figure $nominal_path $figure]
    puts [format "sweep_table: %s of %d samples read, nominal %.3f" $figure $total $nominal]

    # One row a span
    set rows {}
    foreach span $spans {
        lassign $span first last
        set result [statistics [lrange $values $first-1 $last-1]]
        dict with result {
            puts [format "sweep_table: samples %d to %d, mean %.3f, sigma %.3f (+- %.3f), range %.3f to %.3f" \
                $first $last $mean $sigma $error $least $greatest]
            lappend rows [list "$first to $last" [format %.3f $mean] [format %.3f $sigma] \
                [format %.3f $error] [format %.3f $least] [format %.3f $greatest] \
                [format %.3f [expr {3 * $sigma}]]]
        }
    }
    lappend rows [list nominal [format %.3f $nominal] "" "" "" "" ""]
    set unit [expr {[string match *_mv $figure] ? " (mV)" : ""}]
    set header [list Samples]
    foreach column {Mean Sigma {Sigma error} Least Greatest {3 sigma}} {
        lappend header $column$unit
    }
    write_file [file join $target spread.rst] [rst_table $header $rows]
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
        spread {
            set spans {}
            foreach word [lrange $argv 4 end] {
                if {[regexp {^([0-9]+)$} $word -> last]} {
                    set first 1
                } elseif {![regexp {^([0-9]+)-([0-9]+)$} $word -> first last]} {
                    fail "'$word' is neither a sample count nor a span FIRST-LAST"
                }
                scan $first %d first
                scan $last %d last
                if {$first < 1 || $last < $first + 1} {
                    fail "samples $first to $last: a span needs two samples or more"
                }
                lappend spans [list $first $last]
            }
            if {[llength $argv] < 5} {
                fail "usage: tclsh tools/sweep_table.tcl spread RUNS FIGURE TARGET SAMPLES|FIRST-LAST..."
            }
            spread [lindex $argv 1] [lindex $argv 2] [lindex $argv 3] $spans
        }
        default {
            fail "usage: tclsh tools/sweep_table.tcl crossings|breakdown|mm_ok|spread ..."
        }
    }
} on error message {
    puts stderr "Error: $message"
    exit 1
}
