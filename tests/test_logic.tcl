# Controller bench script tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches logic.tcl]
set cases [file join $here cases logic]
set target [file join $root build test_logic]
source [file join $here report.tcl]
source $script

# Expect a parser to give a value, or to fail
proc expect_value {label parser name expected} {
    set problems {}
    if {[catch {logic::$parser [file join $::cases $name]} value]} {
        lappend problems "failed: $value"
    } elseif {$value ne $expected} {
        lappend problems "gave '$value', expected '$expected'"
    }
    report $label $problems
}

proc expect_failure {label parser name} {
    set problems {}
    if {![catch {logic::$parser [file join $::cases $name]} value]} {
        lappend problems "gave '$value', expected a failure"
    }
    report $label $problems
}

# Run the script with fake tools, giving exit code and lines
proc run_script {settings} {
    set names {PATH SIGNOFF_DIR FAKE_LOGS FAKE_IVERILOG FAKE_VVP FAKE_BENCH_LOG FAKE_RESET_LOG}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set ::env(PATH) "[file join $::target bin]:[dict get $saved PATH]"
    set ::env(SIGNOFF_DIR) [file join $::target run]
    set ::env(FAKE_LOGS) $::cases
    dict for {name value} $settings {
        set ::env($name) $value
    }
    file delete -force $::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output options]

    # Put the environment back
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }

    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    list $code $lines
}

# Split script output into figures and progress
proc figures_of {lines} {
    set figures {}
    foreach line $lines {
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc expect_run {label settings expected} {
    lassign [run_script $settings] code lines
    set problems {}
    if {$code != 0} {
        lappend problems "exit code $code"
    }
    if {[figures_of $lines] ne $expected} {
        lappend problems "figures '[figures_of $lines]', expected '$expected'"
    }
    report $label $problems [join $lines \n]
}

proc expect_run_error {label settings} {
    lassign [run_script $settings] code lines
    set problems {}
    if {$code != 1} {
        lappend problems "exit code $code, expected 1"
    }
    if {[llength [figures_of $lines]] > 0} {
        lappend problems "printed figures [figures_of $lines]"
    }
    if {![string match "Error: *" [lindex $lines end]]} {
        lappend problems "no closing 'Error:' line"
    }
    report $label $problems [join $lines \n]
}

file delete -force $target
file mkdir [file join $target bin]
file link -symbolic [file join $target bin iverilog] [file join $cases fake_iverilog.sh]
file link -symbolic [file join $target bin vvp] [file join $cases fake_vvp.sh]
puts "fake tools in [file join $target bin]"

# Bench logs
expect_value "bench log that passes" parse_bench bench_pass.log 0
expect_value "bench log with 3 failures" parse_bench bench_three.log 3
expect_value "bench log with a capped printout" parse_bench bench_capped.log 40
expect_failure "bench log missing" parse_bench no_such.log
expect_failure "bench log empty" parse_bench bench_empty.log
expect_failure "bench log cut short" parse_bench bench_truncated.log
expect_failure "bench log without a check" parse_bench bench_missing_check.log
expect_failure "bench log with a garbled count" parse_bench bench_garbled.log
expect_failure "bench log of a model that stopped" parse_bench bench_fatal.log
expect_failure "bench log whose total disagrees" parse_bench bench_mismatch.log
expect_failure "bench log with an unprinted failure" parse_bench bench_unprinted.log
expect_failure "bench log with a check of no case" parse_bench bench_no_cases.log
expect_failure "bench log with lines after done" parse_bench bench_after_done.log

# Reset logs
expect_value "reset log that passes" parse_reset reset_pass.log {0 0}
expect_value "reset log with 2 unknown and 1 wrong" parse_reset reset_faults.log {2 1}
expect_failure "reset log missing" parse_reset no_such.log
expect_failure "reset log cut short" parse_reset reset_truncated.log
expect_failure "reset log with a garbled count" parse_reset reset_garbled.log
expect_failure "reset log whose total disagrees" parse_reset reset_mismatch.log
expect_failure "reset log with unprinted unknowns" parse_reset reset_unprinted.log
expect_failure "bench log read as a reset log" parse_reset bench_pass.log

# Whole script
set good {FAKE_BENCH_LOG bench_pass.log FAKE_RESET_LOG reset_pass.log}
expect_run "script on passing logs" $good {failures 0 reset_unknowns 0}
expect_run "script adds wrong reset outputs to failures" \
    {FAKE_BENCH_LOG bench_three.log FAKE_RESET_LOG reset_faults.log} {failures 4 reset_unknowns 2}
expect_run_error "script on a compile error" [concat $good {FAKE_IVERILOG error}]
expect_run_error "script on a crash" [concat $good {FAKE_VVP crash}]
expect_run_error "script on a model that stopped" [concat $good {FAKE_VVP fatal}]
expect_run_error "script on a silent simulator" [concat $good {FAKE_VVP silent}]
expect_run_error "script on a cut reset log" {FAKE_BENCH_LOG bench_pass.log FAKE_RESET_LOG reset_truncated.log}

finish
