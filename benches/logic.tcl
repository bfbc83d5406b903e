# Test-mode controller bench and reset test

package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench_checks {entry wrong_bit holdoff leave ignore_key hold steps random}
    variable reset_checks {unknown_inputs toggling_inputs forced_state idle_clock short_reset}
}

proc logic::fail {message} {
    return -code error -errorcode {LOGIC FAIL} $message
}

proc logic::read_lines {path} {
    if {![file isfile $path]} {
        fail "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    split [string trimright $text \n] \n
}

# Check the lines that every log shares
proc logic::check_summary {path expected checks counts done_checks} {
    foreach name $expected {
        if {![dict exists $checks $name]} {
            fail "$path: no result of check $name"
        }
    }
    dict for {name count} $counts {
        if {$count > 1} {
            fail "$path: check $name reported $count times"
        }
    }
    if {$done_checks != [dict size $checks]} {
        fail "$path: done line counts $done_checks checks, the log has [dict size $checks]"
    }
}

# Read the bench log, giving its failure count
proc logic::parse_bench {path} {
    variable bench_checks
    set lines [read_lines $path]
    set checks {}
    set counts {}
    set printed {}
    set done ""
    set number 0
    foreach line $lines {
        incr number
        if {$done ne ""} {
            fail "$path:$number: output after the done line: $line"
        }
        if {[regexp {^check (\w+): (\d+) cases, (\d+) failures$} $line -> name cases failures]} {
            if {$name ni $bench_checks} {
                fail "$path:$number: unknown check $name"
            }
            if {$cases == 0} {
                fail "$path:$number: check $name ran no case"
            }
            dict set checks $name $failures
            dict incr counts $name
        } elseif {[regexp {^FAIL (\w+) at [0-9.]+ ns: } $line -> name]} {
            dict incr printed $name
        } elseif {[regexp {^note \w+: } $line]} {
        } elseif {[regexp {^done: (\d+) checks, (\d+) failures$} $line -> done_checks done]} {
        } else {
            fail "$path:$number: unparsed line: $line"
        }
    }
    if {$done eq ""} {
        fail "$path: no done line, the bench did not finish"
    }
    check_summary $path $bench_checks $checks $counts $done_checks

    # Tie the printed failures to the counts
    set total 0
    dict for {name failures} $checks {
        incr total $failures
        set lines_printed [expr {[dict exists $printed $name] ? [dict get $printed $name] : 0}]
        if {$lines_printed > $failures || ($failures > 0 && $lines_printed == 0)} {
            fail "$path: check $name counts $failures failures and prints $lines_printed"
        }
    }
    dict for {name lines_printed} $printed {
        if {![dict exists $checks $name]} {
            fail "$path: failure of check $name, which reports no result"
        }
    }
    if {$total != $done} {
        fail "$path: checks add up to $total failures, the done line gives $done"
    }
    return $done
}

# Read the reset log, giving unknown and wrong outputs
proc logic::parse_reset {path} {
    variable reset_checks
    set lines [read_lines $path]
    set checks {}
    set counts {}
    set printed {}
    set done ""
    set number 0
    foreach line $lines {
        incr number
        if {$done ne ""} {
            fail "$path:$number: output after the done line: $line"
        }
        if {[regexp {^check (\w+): (\d+) samples, (\d+) unknown, (\d+) wrong$} $line -> \
                name samples unknown wrong]} {
            if {$name ni $reset_checks} {
                fail "$path:$number: unknown check $name"
            }
            if {$samples == 0} {
                fail "$path:$number: check $name took no sample"
            }
            dict set checks $name [list $unknown $wrong]
            dict incr counts $name
        } elseif {[regexp {^(UNKNOWN|WRONG) (\w+) at [0-9.]+ ns: } $line -> kind name]} {
            dict incr printed "$kind $name"
        } elseif {[regexp {^done: (\d+) checks, (\d+) unknown, (\d+) wrong$} $line -> \
                done_checks done done_wrong]} {
        } else {
            fail "$path:$number: unparsed line: $line"
        }
    }
    if {$done eq ""} {
        fail "$path: no done line, the reset test did not finish"
    }
    check_summary $path $reset_checks $checks $counts $done_checks

    # Tie the printed outputs to the counts
    set total_unknown 0
    set total_wrong 0
    dict for {name pair} $checks {
        lassign $pair unknown wrong
        incr total_unknown $unknown
        incr total_wrong $wrong
        foreach kind {UNKNOWN WRONG} count [list $unknown $wrong] {
            set key "$kind $name"
            set lines_printed [expr {[dict exists $printed $key] ? [dict get $printed $key] : 0}]
            if {$lines_printed > $count || ($count > 0 && $lines_printed == 0)} {
                fail "$path: check $name counts $count [string tolower $kind] and prints $lines_printed"
            }
        }
    }
    dict for {key lines_printed} $printed {
        if {![dict exists $checks [lindex $key 1]]} {
            fail "$path: [lindex $key 0] output of check [lindex $key 1], which reports no result"
        }
    }
    if {$total_unknown != $done || $total_wrong != $done_wrong} {
        fail "$path: checks add up to $total_unknown unknown and $total_wrong wrong,\
            the done line gives $done and $done_wrong"
    }
    list $done $done_wrong
}

# Run a tool, its output going to a log
proc logic::run {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set what "exited with code [lindex $code 2]"}
            CHILDKILLED {set what "was killed by [lindex $code 2]"}
            default {set what "failed: $message"}
        }
        set tail {}
        if {[file isfile $log]} {
            set channel [open $log r]
            set tail [lrange [split [string trimright [read $channel] \n] \n] end-4 end]
            close $channel
        }
        fail "$tool $what (log $log)[expr {[llength $tail] ? ": [join $tail { | }]" : ""}]"
    }
}

# Figures of both benches, built and run in folder
proc logic::measure {folder} {
    variable root
    file mkdir $folder
    set rtl [file join $root rtl tmctl.sv]
    set model [file join $root model trema_analog.sv]
    set params [file join $root model trema_tt.svh]
    foreach path [list $rtl $model $params] {
        if {![file isfile $path]} {
            fail "no $path"
        }
    }

    # Compile and run the bench around the model
    puts "compiling the controller bench in $folder"
    set bench [file join $folder tmctl_tb.vvp]
    set bench_log [file join $folder tmctl_tb.log]
    file delete -force $bench $bench_log
    run [file join $folder tmctl_tb.compile.log] iverilog -g2012 -o $bench -I [file join $root model] \
        $rtl $model [file join $root benches tmctl_tb.sv]
    puts "running the controller bench"
    run $bench_log vvp -n $bench
    set failures [parse_bench $bench_log]
    puts "controller bench read, log $bench_log"

    # Compile and run the reset test
    puts "compiling the reset test"
    set reset [file join $folder tmctl_reset_tb.vvp]
    set reset_log [file join $folder tmctl_reset_tb.log]
    file delete -force $reset $reset_log
    run [file join $folder tmctl_reset_tb.compile.log] iverilog -g2012 -o $reset $rtl \
        [file join $root benches tmctl_reset_tb.sv]
    puts "running the reset test"
    run $reset_log vvp -n $reset
    lassign [parse_reset $reset_log] unknowns wrong
    puts "reset test read, log $reset_log"

    # Outputs that are known but not 0 in reset count as failures
    list failures [expr {$failures + $wrong}] reset_unknowns $unknowns
}

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        measure $::env(SIGNOFF_DIR)
    } else {
        measure [file join $root build logic]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} figures]} {
        puts "Error: [lindex [split $figures \n] 0]"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    exit 0
}
