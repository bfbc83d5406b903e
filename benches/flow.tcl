# Test-mode controller after the stock flow

package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable setup_scene slow
    variable hold_scene fast
    variable derate {early 0.95 late 1.05}
    # A slack beyond a clock period is no real path's
    variable slack_bound 20.0
}

proc flow::fail {message} {
    return -code error -errorcode {FLOW FAIL} $message
}

proc flow::read_text {path kind} {
    if {![file isfile $path]} {
        fail "no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::parse_number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$where: '$text' is not a number"
    }
    scan $text %g
}

# Last violation count of detailed routing
# The count must come from a run that completed, so the log has to reach its closing lines.
proc flow::parse_route_log {path} {
    set lines [split [read_text $path "route log"] \n]
    set count ""
    set complete 0
    set finished 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                fail "$path:$number: unparsed violation count: $line"
            }
            if {$complete} {
                fail "$path:$number: violation count after detailed routing completed"
            }
        } elseif {[string match {\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
        } elseif {$complete && [string match {Elapsed time: *} $line]} {
            set finished 1
        }
    }
    if {$count eq ""} {
        fail "$path: no DRT-0199 violation count"
    }
    if {!$complete || !$finished} {
        fail "$path: detailed routing did not finish"
    }
    return $count
}

# Violations listed in the detailed router's report
proc flow::parse_drc_report {path} {
    set lines [split [string trimright [read_text $path "routing report"] \n] \n]
    set count 0
    set expect type
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $expect {
            type {
                if {![regexp {^violation type: \S} $line]} {
                    fail "$path:$number: expected a violation type: $line"
                }
                incr count
                set expect srcs
            }
            srcs {
                if {![regexp {^\s+srcs: } $line]} {
                    fail "$path:$number: expected the violation's sources: $line"
                }
                set expect bbox
            }
            bbox {
                if {![regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
                    fail "$path:$number: expected the violation's box: $line"
                }
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        fail "$path: the last violation is cut short"
    }
    return $count
}

# Derates that the final SDC keeps
proc flow::check_sdc {path} {
    variable derate
    set text [read_text $path SDC]
    dict for {kind value} $derate {
        set found {}
        foreach line [split $text \n] {
            if {[regexp "^set_timing_derate -$kind (\\S+)\$" $line -> factor]} {
                lappend found [parse_number $factor "$path: $kind derate"]
            }
        }
        if {[llength $found] != 1 || abs([lindex $found 0] - $value) > 1e-6} {
            fail "$path: expected one $kind derate of $value on every delay, found '$found'"
        }
    }
}

# Slack of each scene and unrouted nets from the timing run
proc flow::parse_sta_log {path} {
    variable setup_scene
    variable hold_scene
    variable slack_bound
    set lines [split [read_text $path "timing log"] \n]
    set slacks {}
    set unrouted ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^flow slack (\S+) (\S+) (.*)$} $line -> scene kind value]} {
            if {$kind ni {max min}} {
                fail "$path:$number: unknown slack kind $kind"
            }
            if {[dict exists $slacks "$scene $kind"]} {
                fail "$path:$number: slack of $scene $kind given twice"
            }
            set slack [parse_number $value "$path:$number"]
            if {abs($slack) > $slack_bound} {
                fail "$path:$number: $scene $kind slack $slack ns, no constrained path"
            }
            dict set slacks "$scene $kind" $slack
        } elseif {[regexp {^flow unrouted (.*)$} $line -> value]} {
            if {![regexp {^\d+$} $value]} {
                fail "$path:$number: unrouted count '$value' is not a count"
            }
            set unrouted $value
        } elseif {[regexp {^flow } $line]} {
            fail "$path:$number: unparsed line: $line"
        }
    }
    foreach key [list "$setup_scene max" "$hold_scene min"] {
        if {![dict exists $slacks $key]} {
            fail "$path: no $key slack"
        }
    }
    if {$unrouted eq ""} {
        fail "$path: no count of unrouted nets"
    }
    list [dict get $slacks "$setup_scene max"] [dict get $slacks "$hold_scene min"] $unrouted
}

# Time the final database at each corner, and count its unrouted nets
proc flow::write_sta_script {path results} {
    set library [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set channel [open $path w]
    puts $channel [string map [list @RESULTS@ $results @LIBRARY@ $library] {
read_db @RESULTS@/6_final.odb
define_corners slow fast
read_liberty -corner slow @LIBRARY@/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @LIBRARY@/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc @RESULTS@/6_final.sdc
read_spef @RESULTS@/6_final.spef

foreach scene {slow fast} {
    foreach kind {max min} {
        set slack [sta::worst_slack_scene [sta::find_scene $scene] $kind]
        puts "flow slack $scene $kind [sta::time_sta_ui $slack]"
    }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$ends > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "flow unrouted $unrouted"
}]
    close $channel
}

# Figures of a flow run in work, timed in folder
proc flow::measure {work folder} {
    if {![info exists ::env(FLOW_HOME)]} {
        fail "FLOW_HOME is not set"
    }
    set results [file join $work results ihp-sg13g2 tmctl base]
    set logs [file join $work logs ihp-sg13g2 tmctl base]
    set reports [file join $work reports ihp-sg13g2 tmctl base]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            fail "no [file join $results $name], run make flow"
        }
    }
    file mkdir $folder

    # Routing violations from the router's log and report
    puts "reading the detailed router's log and report"
    set logged [parse_route_log [file join $logs 5_2_route.log]]
    set listed [parse_drc_report [file join $reports 5_route_drc.rpt]]
    if {$logged != $listed} {
        fail "the route log gives $logged violations, its report lists $listed"
    }

    # Slack at each corner from the final database
    check_sdc [file join $results 6_final.sdc]
    set script [file join $folder sta.tcl]
    set log [file join $folder sta.log]
    write_sta_script $script $results
    file delete -force $log
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not installed"
    }
    puts "timing 6_final.odb at the slow and fast corners"
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $log} message]} {
        fail "openroad failed (log $log): $message"
    }
    lassign [parse_sta_log $log] setup hold unrouted
    puts "timing read, log $log"

    list setup_slack_ns $setup hold_slack_ns $hold route_violations [expr {$listed + $unrouted}]
}

proc flow::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build flow_check]
    }
    measure [file join $root build flow] $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} figures]} {
        puts "Error: [lindex [split $figures \n] 0]"
        exit 1
    }
    foreach {name value} $figures {
        if {[string match *_ns $name]} {
            puts [format "%s = %.4f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
    exit 0
}
