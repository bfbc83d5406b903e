# Flow figure script tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
set target [file join $root build test_flow]
source [file join $here report.tcl]
source [file join $root benches flow.tcl]

# Expect a reader to give a value, or to fail
proc expect_value {label reader name expected} {
    set problems {}
    if {[catch {flow::$reader [file join $::cases $name]} value]} {
        lappend problems "failed: $value"
    } elseif {$value ne $expected} {
        lappend problems "gave '$value', expected '$expected'"
    }
    report $label $problems
}

proc expect_failure {label reader name} {
    set problems {}
    if {![catch {flow::$reader [file join $::cases $name]} value]} {
        lappend problems "gave '$value', expected a failure"
    }
    report $label $problems
}

# Lay out a flow run from case files
proc flow_run {name route drc sdc {missing ""}} {
    set work [file join $::target $name]
    set results [file join $work results ihp-sg13g2 tmctl base]
    set logs [file join $work logs ihp-sg13g2 tmctl base]
    set reports [file join $work reports ihp-sg13g2 tmctl base]
    file mkdir $results $logs $reports
    foreach file {6_final.odb 6_final.spef} {
        set channel [open [file join $results $file] w]
        puts $channel "stand-in"
        close $channel
    }
    file copy [file join $::cases $sdc] [file join $results 6_final.sdc]
    file copy [file join $::cases $route] [file join $logs 5_2_route.log]
    file copy [file join $::cases $drc] [file join $reports 5_route_drc.rpt]
    if {$missing ne ""} {
        file delete [file join $work $missing]
    }
    return $work
}

# Measure a flow run with the fake openroad
proc measure {work sta {openroad ""}} {
    set saved_path $::env(PATH)
    set ::env(PATH) "[file join $::target bin]:$saved_path"
    set ::env(FAKE_STA_LOG) [file join $::cases $sta]
    set ::env(FAKE_OPENROAD) $openroad
    unset -nocomplain ::auto_execs
    set status [catch {flow::measure $work [file join $work check]} result]
    set ::env(PATH) $saved_path
    unset ::env(FAKE_STA_LOG) ::env(FAKE_OPENROAD)
    unset -nocomplain ::auto_execs
    list $status $result
}

proc expect_figures {label work sta expected} {
    lassign [measure $work $sta] status result
    set problems {}
    if {$status} {
        lappend problems "failed: $result"
    } elseif {$result ne $expected} {
        lappend problems "gave '$result', expected '$expected'"
    }
    report $label $problems
}

proc expect_measure_failure {label work sta {openroad ""}} {
    lassign [measure $work $sta $openroad] status result
    set problems {}
    if {!$status} {
        lappend problems "gave '$result', expected a failure"
    }
    report $label $problems
}

file delete -force $target
file mkdir [file join $target bin]
file link -symbolic [file join $target bin openroad] [file join $cases fake_openroad.sh]
if {![info exists env(FLOW_HOME)]} {
    set env(FLOW_HOME) /opt/orfs/flow
}
puts "fake openroad in [file join $target bin]"

# Route logs
expect_value "route log ending clean" parse_route_log route_clean.log 0
expect_value "route log ending with 3" parse_route_log route_three.log 3
expect_failure "route log missing" parse_route_log no_such.log
expect_failure "route log cut before the end" parse_route_log route_truncated.log
expect_failure "route log with a garbled count" parse_route_log route_garbled.log
expect_failure "route log without a count" parse_route_log route_no_count.log

# Router reports
expect_value "empty router report" parse_drc_report drc_empty.rpt 0
expect_value "router report with 2 violations" parse_drc_report drc_two.rpt 2
expect_failure "router report missing" parse_drc_report no_such.rpt
expect_failure "router report cut short" parse_drc_report drc_cut.rpt
expect_failure "garbled router report" parse_drc_report drc_garbled.rpt

# Timing logs
expect_value "setup from slow, larger than fast" parse_sta_log sta_slow_larger.log {1.5 0.1 0}
expect_value "hold from fast, larger than slow, lines reversed" parse_sta_log sta_fast_larger.log \
    {0.5 0.3 0}
expect_value "timing log with 2 unrouted nets" parse_sta_log sta_unrouted.log {1.5 0.1 2}
expect_failure "timing log missing" parse_sta_log no_such.log
expect_failure "empty timing log" parse_sta_log sta_empty.log
expect_failure "timing log without fast hold" parse_sta_log sta_no_fast.log
expect_failure "timing log with a garbled slack" parse_sta_log sta_garbled.log
expect_failure "timing log with no constrained path" parse_sta_log sta_unconstrained.log
expect_failure "timing log with a slack twice" parse_sta_log sta_twice.log
expect_failure "timing log without unrouted count" parse_sta_log sta_no_unrouted.log
expect_failure "timing log with a garbled unrouted count" parse_sta_log sta_garbled_unrouted.log

# Derates in the final SDC
expect_value "SDC with the derate" check_sdc sdc_good.sdc ""
expect_failure "SDC missing" check_sdc no_such.sdc
expect_failure "SDC without derate" check_sdc sdc_no_derate.sdc
expect_failure "SDC with a late derate of 1.5" check_sdc sdc_wrong_factor.sdc
expect_failure "SDC that derates cells alone" check_sdc sdc_cell_only.sdc

# Whole flow runs
expect_figures "clean run" [flow_run clean route_clean.log drc_empty.rpt sdc_good.sdc] \
    sta_slow_larger.log {setup_slack_ns 1.5 hold_slack_ns 0.1 route_violations 0}
expect_figures "run with 2 violations and 2 unrouted nets" \
    [flow_run dirty route_two.log drc_two.rpt sdc_good.sdc] sta_unrouted.log \
    {setup_slack_ns 1.5 hold_slack_ns 0.1 route_violations 4}
expect_measure_failure "run whose log and report disagree" \
    [flow_run disagree route_three.log drc_two.rpt sdc_good.sdc] sta_slow_larger.log
expect_measure_failure "run where openroad fails" \
    [flow_run broken route_clean.log drc_empty.rpt sdc_good.sdc] sta_slow_larger.log error
expect_measure_failure "run without SPEF" \
    [flow_run no_spef route_clean.log drc_empty.rpt sdc_good.sdc \
        results/ihp-sg13g2/tmctl/base/6_final.spef] sta_slow_larger.log
expect_measure_failure "run without router report" \
    [flow_run no_report route_clean.log drc_empty.rpt sdc_good.sdc \
        reports/ihp-sg13g2/tmctl/base/5_route_drc.rpt] sta_slow_larger.log
expect_measure_failure "run without derate" \
    [flow_run no_derate route_clean.log drc_empty.rpt sdc_no_derate.sdc] sta_slow_larger.log

finish
