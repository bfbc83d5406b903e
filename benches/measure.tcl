# TREMA bench figures

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc difference {minuend subtrahend} {
    lmap a $minuend b $subtrahend {expr {$a - $b}}
}

# Judge the working state
proc working_reason {scale columns from to where} {
    set split 0.0
    set kick -Inf
    foreach t $scale va [dict get $columns va] vb [dict get $columns vb] \
            k [dict get $columns kick] {
        if {$t < $from || $t > $to} {
            continue
        }
        set split [expr {max($split, abs($vb - $va))}]
        set kick [expr {max($kick, $k)}]
    }
    working_judgement $split $kick $where
}

proc require_working {scale columns from to where} {
    set reason [working_reason $scale $columns $from $to $where]
    if {$reason ne ""} {
        idle $reason
    }
}

# Judge the operating point that an ac bench writes beside its data
proc require_working_state {path} {
    set state_path "[file rootname $path]_state.txt"
    set state [read_state $state_path {va vb kick}]
    set point [dict map {name value} $state {list $value}]
    require_working {0} $point 0 0 "at the operating point"
}

# Peak magnitude up to a frequency
proc complex_peak {frequencies real imaginary limit} {
    set peak 0.0
    foreach f $frequencies re $real im $imaginary {
        if {$f > $limit} {
            break
        }
        set peak [expr {max($peak, hypot($re, $im))}]
    }
    set logs [lmap f $frequencies {expr {log10($f)}}]
    set x [expr {log10($limit)}]
    set re [value_at $logs $real $x]
    set im [value_at $logs $imaginary $x]
    expr {max($peak, hypot($re, $im))}
}

proc require_positive {frequencies} {
    foreach f $frequencies {
        if {$f <= 0} {
            fail "frequency $f is not positive"
        }
    }
}

# Find unity gain and phase margin
proc loop_figures {frequencies real imaginary} {
    set pi [expr {acos(-1)}]
    set magnitudes [lmap re $real im $imaginary {expr {hypot($re, $im)}}]

    # Unwrap the phase from the lowest frequency
    set phases {}
    set unwrapped 0.0
    set previous ""
    foreach re $real im $imaginary {
        set raw [expr {atan2($im, $re)}]
        if {$previous eq ""} {
            set unwrapped $raw
        } else {
            set step [expr {$raw - $previous}]
            set step [expr {$step - 2 * $pi * round($step / (2 * $pi))}]
            set unwrapped [expr {$unwrapped + $step}]
        }
        set previous $raw
        lappend phases [expr {$unwrapped * 180 / $pi}]
    }

    set low_gain [lindex $magnitudes 0]
    if {$low_gain < 1} {
        idle [format "|T| is %.4g at %.6g Hz, below 1 at the lowest frequency" \
            $low_gain [lindex $frequencies 0]]
    }

    # Locate the first fall through 1
    set count [llength $magnitudes]
    set index 1
    while {$index < $count && [lindex $magnitudes $index] >= 1} {
        incr index
    }
    if {$index == $count} {
        idle [format "|T| stays at or above 1 up to %.6g Hz (last value %.4g)" \
            [lindex $frequencies end] [lindex $magnitudes end]]
    }

    # Interpolate gain in dB and phase against log f
    set before [expr {$index - 1}]
    set gain0 [expr {20 * log10([lindex $magnitudes $before])}]
    set gain1 [expr {20 * log10([lindex $magnitudes $index])}]
    set fraction [expr {$gain0 / ($gain0 - $gain1)}]
    set x0 [expr {log10([lindex $frequencies $before])}]
    set x1 [expr {log10([lindex $frequencies $index])}]
    set unity [expr {10 ** ($x0 + $fraction * ($x1 - $x0))}]
    set phase0 [lindex $phases $before]
    set phase [expr {$phase0 + $fraction * ([lindex $phases $index] - $phase0)}]

    list unity_khz [expr {$unity / 1e3}] \
        pm_deg [expr {180 + $phase}] \
        dc_gain_db [expr {20 * log10($low_gain)}]
}

# Measure each bench
proc measure_vref {path} {
    set data [read_columns $path {time vref va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]
    set mean [window_mean $time [dict get $data vref] $from $end]
    require_working $time $data $from $end "in the last 10 us"
    list vref_mv [expr {$mean * 1e3}]
}

proc measure_drift {path} {
    set data [read_columns $path {temp vref va vb kick}]
    set temperatures [dict get $data temp]
    set coldest [tcl::mathfunc::min {*}$temperatures]
    set hottest [tcl::mathfunc::max {*}$temperatures]
    if {$coldest > -40 || $hottest < 105} {
        fail "sweep runs from $coldest to $hottest C, needs -40 to 105 C"
    }
    require_working $temperatures $data -Inf Inf "over the sweep"
    list drift_ppm [box_drift $temperatures [dict get $data vref]]
}

proc measure_startup {path} {
    set data [read_columns $path {time vref va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    set vref [dict get $data vref]
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]
    set final [window_mean $time $vref $from $end]
    require_working $time $data $from $end "in the last 10 us"

    set half [expr {0.01 * abs($final)}]
    lassign [last_exit $time $vref $final $half -Inf $end] settle settled
    if {!$settled} {
        idle [format "vref ends at %.6g mV, outside 1 %% of the final %.6g mV" \
            [expr {[lindex $vref end] * 1e3}] [expr {$final * 1e3}]]
    }
    if {$settle eq ""} {
        set settle [lindex $time 0]
    }
    list settle_us [expr {$settle * 1e6}]
}

proc measure_current {path} {
    set data [read_columns $path {time idd va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    set end [lindex $time end]
    set from [expr {$end - 20e-6}]
    set mean [window_mean $time [dict get $data idd] $from $end]
    require_working $time $data $from $end "in the last 20 us"
    list idd_ua [expr {$mean * 1e6}]
}

proc measure_psrr {path} {
    set data [read_columns $path {frequency hr hi gr gi}]
    set frequencies [dict get $data frequency]
    check_rising $frequencies frequency
    require_positive $frequencies
    if {[lindex $frequencies 0] > 10 || [lindex $frequencies end] < 10e3} {
        fail [format "sweep runs from %.6g to %.6g Hz, needs 10 Hz to 10 kHz" \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    require_working_state $path

    set transfer [complex_peak $frequencies \
        [dict get $data hr] [dict get $data hi] 10e3]
    set tracking [complex_peak $frequencies \
        [lmap gr [dict get $data gr] {expr {1 - $gr}}] \
        [lmap gi [dict get $data gi] {expr {-$gi}}] 10e3]
    list psrr_db [expr {-20 * log10($transfer)}] \
        vg_tracking_pct [expr {100 * $tracking}]
}

# The pair's fingers have no fixed names in an extracted core, so the deck
# stops once inside the window, writes every device's vds and vdss with
# 'show', and goes on; every MOS of the core that conducts is a pair finger
proc pair_headroom {folder from to} {
    set time_path [file join $folder lowv_pair_time.txt]
    set lines [read_lines $time_path time]
    if {![regexp {^time\s+(\S+)$} [string trim [lindex $lines 0]] -> text]} {
        fail "$time_path: no time line"
    }
    set time [parse_number $text $time_path]
    if {$time < $from || $time > $to} {
        fail "pair devices written at $time s, outside the window from $from to $to s"
    }
    set margins {}
    dict for {device values} [read_show [file join $folder lowv_pair.txt] {vds vdss} n.xdut.xcore.*] {
        if {![dict exists $values vdss]} {
            continue
        }
        set vds [dict get $values vds]
        if {abs($vds) > 0.01} {
            lappend margins [expr {$vds - [dict get $values vdss]}]
        }
    }
    if {[llength $margins] < 2} {
        fail "found [llength $margins] conducting MOS in the core, expected the input pair"
    }
    tcl::mathfunc::min {*}$margins
}

proc measure_lowv {path} {
    set data [read_columns $path {time vref va vb kick vdd sda ssa sdb ssb}]
    set time [dict get $data time]
    check_rising $time time
    set vref [dict get $data vref]

    # Place the two windows
    set step [crossing $time [dict get $data vdd] 1.2 up]
    if {$step eq ""} {
        fail "vdd never exceeds 1.2 V"
    }
    set end [lindex $time end]
    set from [expr {$step - 10e-6}]
    set tail [expr {$end - 10e-6}]

    # Average before judging
    set low_mean [window_mean $time $vref $from $step]
    set high_mean [window_mean $time $vref $tail $end]
    set headroom_a [window_mean $time \
        [difference [dict get $data sda] [dict get $data ssa]] $from $step]
    set headroom_b [window_mean $time \
        [difference [dict get $data sdb] [dict get $data ssb]] $from $step]

    set low_reason [working_reason $time $data $from $step "before the step"]
    set high_reason [working_reason $time $data $tail $end "in the last 10 us"]
    set started [expr {$low_reason eq ""}]

    # Report failed windows next to the figures that remain
    set figures {}
    set reasons [lsearch -all -inline -not -exact [list $low_reason $high_reason] ""]
    if {[llength $reasons] > 0} {
        lappend figures "not running" [join $reasons ", and "]
    }
    lappend figures started $started
    if {$started} {
        lappend figures headroom_mv [expr {min($headroom_a, $headroom_b) * 1e3}]
        lappend figures pair_headroom_mv [expr {[pair_headroom [file dirname $path] $from $step] * 1e3}]
    }
    if {$started && $high_reason eq ""} {
        lappend figures line_mv [expr {abs($low_mean - $high_mean) * 1e3}]
    }
    return $figures
}

proc measure_loop {path} {
    set data [read_columns $path {frequency tr ti}]
    set frequencies [dict get $data frequency]
    check_rising $frequencies frequency
    require_positive $frequencies
    require_working_state $path
    loop_figures $frequencies [dict get $data tr] [dict get $data ti]
}

# Find the last run of each select value
# A ramp from 0 to 2 passes through 1, so runs of a single point are ignored.
proc select_runs {time sels} {
    set runs {}
    set order {}
    set current ""
    set start ""
    set count 0
    foreach t $time sel $sels {
        set k [expr {round($sel)}]
        if {$k < 0 || $k > 3 || abs($sel - $k) >= 0.1} {
            set k ""
        }
        if {$k ne $current} {
            set current $k
            set start $t
            set count 0
        }
        incr count
        if {$k ne "" && $count >= 2} {
            if {$count == 2} {
                lappend order $k
            }
            dict set runs $k [list $start $t]
        }
    }
    if {[dict size $runs] == 0} {
        fail "sel takes no value from 0 to 3"
    }
    list $runs $order
}

# Compare the pad with the selected input over the last fifth of each run
proc compare_inputs {time data runs} {
    set figures {}
    set worst 0.0
    foreach k [lsort -integer [dict keys $runs]] {
        lassign [dict get $runs $k] first last
        set from [expr {$last - 0.2 * ($last - $first)}]
        require_working $time $data $from $last "while input $k is read"
        set pad [window_mean $time [dict get $data pad] $from $last]
        set input [window_mean $time [dict get $data in$k] $from $last]
        set error [expr {abs($pad - $input) * 1e3}]
        set worst [expr {max($worst, $error)}]
        lappend figures error_in${k}_mv $error
    }
    lappend figures error_mv $worst
}

proc measure_testpath {path} {
    set data [read_columns $path {time pad in0 in1 in2 in3 sel va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    lassign [select_runs $time [dict get $data sel]] runs
    compare_inputs $time $data $runs
}

# Read a logic level against the supply, only once the supply is up (at least 90 % of its
# highest value in the run); before that a node holds no level, and the first rows of a run hold
# values such as 1e-46 V against a supply of either sign
proc logic_level {value supply top} {
    if {$supply < 0.9 * $top} {
        return ""
    }
    if {$value > 0.7 * $supply} {
        return 1
    }
    if {$value < 0.3 * $supply} {
        return 0
    }
    return ""
}

# Trim code of the tester's procedure from the untrimmed reading in mV, before rounding
proc trim_target {reading_mv} {
    if {$reading_mv <= 0} {
        fail [format "the untrimmed reading is %.6g mV" $reading_mv]
    }
    expr {8 + (600.0 - $reading_mv) / (0.00494 * $reading_mv)}
}

# Codes that the formula gives, limited to 0 to 15
# Where the target lies within 0.01 of a rounding boundary, the neighbour is allowed too, because
# the tester's average in the deck and this one take different time points.
proc trim_codes {reading_mv} {
    set target [trim_target $reading_mv]
    set codes {}
    foreach shift {0 -0.01 0.01} {
        set code [expr {min(15, max(0, round($target + $shift)))}]
        if {$code ni $codes} {
            lappend codes $code
        }
    }
    return $codes
}

# Find the reads that the pattern marks with their number, 1 to count in order
# Runs of a single point lie on a ramp between two marks and are ignored.
proc read_windows {time marks count} {
    set runs {}
    set current ""
    set points 0
    foreach t $time mark $marks {
        set k [expr {round($mark)}]
        if {$k < 1 || abs($mark - $k) >= 0.1} {
            set k ""
        }
        if {$k ne $current} {
            set current $k
            set points 0
        }
        incr points
        if {$k eq ""} {
            continue
        }
        if {$points == 2} {
            lappend runs [list $k $previous $t]
        } elseif {$points > 2} {
            lset runs end 2 $t
        }
        set previous $t
    }
    set numbers [lmap run $runs {lindex $run 0}]
    set expected {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend expected $k
    }
    if {$numbers ne $expected} {
        fail "the reads are marked [join $numbers {, }], not [join $expected {, }]"
    }
    lmap run $runs {lrange $run 1 2}
}

proc measure_tester {path} {
    set data [read_columns $path \
        {time pad in0 in1 in2 in3 en s0 s1 supply done va vb kick read t0 t1 t2 t3}]
    set time [dict get $data time]
    check_rising $time time

    # Require the whole procedure, which a run cut short does not reach
    if {[lindex [dict get $data done] end] < 0.5} {
        fail [format "the run ends at %.6g s, before the end of the procedure" [lindex $time end]]
    }
    set top [tcl::mathfunc::max {*}[dict get $data supply]]
    if {$top <= 0} {
        fail "the supply never rises"
    }

    # Decode test_en, sel and the trim pins once the supply is up
    set enables {}
    set sels {}
    set codes {}
    foreach s0 [dict get $data s0] s1 [dict get $data s1] en [dict get $data en] \
            t0 [dict get $data t0] t1 [dict get $data t1] t2 [dict get $data t2] \
            t3 [dict get $data t3] supply [dict get $data supply] {
        lappend enables [logic_level $en $supply $top]
        set bit0 [logic_level $s0 $supply $top]
        set bit1 [logic_level $s1 $supply $top]
        lappend sels [expr {$bit0 eq "" || $bit1 eq "" ? "" : 2 * $bit1 + $bit0}]
        set code 0
        foreach weight {1 2 4 8} pin [list $t0 $t1 $t2 $t3] {
            set bit [logic_level $pin $supply $top]
            if {$bit eq ""} {
                set code ""
                break
            }
            incr code [expr {$weight * $bit}]
        }
        lappend codes $code
    }

    # Find the entry into test mode and the exit, after which it must stay off
    set entry ""
    set exit ""
    foreach t $time level $enables {
        if {$entry eq ""} {
            if {$level eq "1"} {
                set entry $t
            }
        } elseif {$exit eq ""} {
            if {$level ne "1"} {
                set exit $t
            }
        } elseif {$level eq "1"} {
            fail [format "test mode is entered again at %.6g s" $t]
        }
    }
    if {$entry eq ""} {
        return {entered 0}
    }
    set windows [read_windows $time [dict get $data read] 5]
    if {$exit eq ""} {
        fail "test mode is never left"
    }
    if {$exit < [lindex $windows end 1]} {
        return {entered 0}
    }

    # Require trim 1000 from power-up to the end of the first read
    set first_end [lindex $windows 0 1]
    foreach t $time supply [dict get $data supply] code $codes {
        if {$t > $first_end} {
            break
        }
        if {$supply >= 0.9 * $top && $code ne "8"} {
            fail [format "trim3..0 read code %s at %.6g s, before the end of the first read,\
                not 1000" [expr {$code eq "" ? "between levels" : $code}] $t]
        }
    }

    # Read each window on its node, with the pad settled and the core working
    set names {vref va vb vq2 trimmed}
    set figures {entered 1}
    set errors {}
    set worst 0.0
    set written ""
    foreach window $windows name $names expected {0 1 2 3 0} {
        lassign $window from to
        foreach t $time sel $sels code $codes {
            if {$t < $from || $t > $to} {
                continue
            }
            if {$sel ne $expected} {
                fail [format "sel reads %s at %.6g s in the read of %s, not %d" \
                    [expr {$sel eq "" ? "between levels" : $sel}] $t $name $expected]
            }
            if {$name ne "vref"} {
                if {$written eq ""} {
                    set written $code
                }
                if {$code ne $written} {
                    fail [format "trim3..0 read code %s at %.6g s after the write, and %s before" \
                        [expr {$code eq "" ? "between levels" : $code}] $t $written]
                }
            }
        }
        require_working $time $data $from $to "in the read of $name"
        set pads [dict get $data pad]
        set drift [expr {abs([value_at $time $pads $to] - [value_at $time $pads $from])}]
        if {$drift > 0.5e-3} {
            idle [format "the pad moves %.3g mV in the read of %s (limit 0.5 mV)" \
                [expr {$drift * 1e3}] $name]
        }
        set pad [expr {[window_mean $time $pads $from $to] * 1e3}]
        set node [expr {[window_mean $time [dict get $data in$expected] $from $to] * 1e3}]
        set error [expr {abs($pad - $node)}]
        set worst [expr {max($worst, $error)}]
        dict set readings $name $pad
        lappend errors error_${name}_mv $error
    }

    # Check the code against the formula applied to the first reading
    set first [dict get $readings vref]
    set allowed [trim_codes $first]
    if {$written ni $allowed} {
        fail [format "code %d was written, the formula gives %d from the first reading of %.4f mV" \
            $written [lindex $allowed 0] $first]
    }
    set trimmed [dict get $readings trimmed]
    lappend figures vref_untrimmed_mv $first code $written vref_trimmed_mv $trimmed \
        trim_error_mv [expr {abs($trimmed - 600.0)}] \
        va_mv [dict get $readings va] vb_mv [dict get $readings vb] vq2_mv [dict get $readings vq2]
    list {*}$figures {*}$errors error_mv $worst
}

proc measure_testmode {path} {
    set data [read_columns $path {time vref en va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    set vref [dict get $data vref]
    set enable [dict get $data en]

    # Find both enable edges
    set threshold [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
    set rises {}
    set falls {}
    set edge -Inf
    while {[set edge [crossing $time $enable $threshold up $edge]] ne ""} {
        lappend rises $edge
    }
    set edge -Inf
    while {[set edge [crossing $time $enable $threshold down $edge]] ne ""} {
        lappend falls $edge
    }
    if {[llength $rises] != 1 || [llength $falls] != 1
            || [lindex $falls 0] < [lindex $rises 0]} {
        fail "en must rise once and then fall once, it rises [llength $rises]\
            and falls [llength $falls] times"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    set end [lindex $time end]
    set before [window_mean $time $vref [expr {$rise - 5e-6}] $rise]
    # Stop the in-mode window short of the exit edge, which couples into vref at once
    set during [window_mean $time $vref [expr {$fall - 5.5e-6}] [expr {$fall - 0.5e-6}]]

    # Require the core running from before entry to the end
    require_working $time $data [expr {$rise - 5e-6}] $end "from 5 us before entry to the end"

    # Measure the largest excursion after the rise
    set excursion 0.0
    foreach t $time v $vref {
        if {$t >= $rise} {
            set excursion [expr {max($excursion, abs($v - $before))}]
        }
    }

    # Measure recovery after each edge
    set recovery 0.0
    foreach {edge next} [list $rise $fall $fall $end] {
        lassign [last_exit $time $vref $before 0.5e-3 $edge $next] exit
        if {$exit ne ""} {
            set recovery [expr {max($recovery, $exit - $edge)}]
        }
    }
    list excursion_mv [expr {$excursion * 1e3}] recovery_us [expr {$recovery * 1e6}] \
        shift_mv [expr {abs($during - $before) * 1e3}]
}

proc measure_testoffset {path} {
    set data [read_columns $path {time pad vref va vb kick}]
    set time [dict get $data time]
    check_rising $time time
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]
    require_working $time $data $from $end "in the last 10 us"
    set pad [window_mean $time [dict get $data pad] $from $end]
    set vref [window_mean $time [dict get $data vref] $from $end]
    list offset_mv [expr {($pad - $vref) * 1e3}]
}

# Read the tester's nodes over the last 10 us, with the pad on VREF
proc measure_nodes {path} {
    set data [read_columns $path {time pad vref va vb vq2 kick}]
    set time [dict get $data time]
    check_rising $time time
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]
    require_working $time $data $from $end "in the last 10 us"
    foreach name {pad vref va vb vq2} {
        set $name [window_mean $time [dict get $data $name] $from $end]
    }
    list vref_mv [expr {$vref * 1e3}] pad_mv [expr {$pad * 1e3}] \
        offset_mv [expr {($pad - $vref) * 1e3}] va_mv [expr {$va * 1e3}] \
        split_mv [expr {($vb - $va) * 1e3}] ptat_mv [expr {($va - $vq2) * 1e3}]
}

proc measure_testload {path} {
    set data [read_columns $path {time vref bare dut_va dut_vb dut_kick bare_va bare_vb bare_kick}]
    set time [dict get $data time]
    check_rising $time time
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]

    # Judge both copies
    foreach copy {dut bare} {
        set columns [dict create va [dict get $data ${copy}_va] vb [dict get $data ${copy}_vb] \
            kick [dict get $data ${copy}_kick]]
        require_working $time $columns $from $end "in the last 10 us ($copy)"
    }

    set with [window_mean $time [dict get $data vref] $from $end]
    set without [window_mean $time [dict get $data bare] $from $end]
    list shift_mv [expr {abs($with - $without) * 1e3}]
}

# Find the last rise of vdd to within 1 mV of its final level
proc supply_return {time vdd} {
    set end [lindex $time end]
    set final [window_mean $time $vdd [expr {$end - 10e-6}] $end]
    set level [expr {$final - 1e-3}]
    set edge ""
    set next -Inf
    while {[set next [crossing $time $vdd $level up $next]] ne ""} {
        set edge $next
    }
    if {$edge eq ""} {
        fail [format "vdd never rises through %.6g V" $level]
    }
    list $edge $level
}

# Time from an edge until vref stays within 1 % of its final value
proc settle_from {time data edge} {
    set vref [dict get $data vref]
    set end [lindex $time end]
    set from [expr {$end - 10e-6}]
    if {$from <= $edge} {
        fail [format "the run ends %.6g us after vdd returns, needs more than 10 us" \
            [expr {($end - $edge) * 1e6}]]
    }
    set final [window_mean $time $vref $from $end]
    require_working $time $data $from $end "in the last 10 us"

    set half [expr {0.01 * abs($final)}]
    lassign [last_exit $time $vref $final $half $edge $end] settle settled
    if {!$settled} {
        idle [format "vref ends at %.6g mV, outside 1 %% of the final %.6g mV" \
            [expr {[lindex $vref end] * 1e3}] [expr {$final * 1e3}]]
    }
    if {$settle eq ""} {
        return 0.0
    }
    expr {$settle - $edge}
}

proc measure_ramp {path} {
    set data [read_columns $path {time vref va vb kick vdd}]
    set time [dict get $data time]
    check_rising $time time
    lassign [supply_return $time [dict get $data vdd]] edge
    set settle [settle_from $time $data $edge]
    list settle_us [expr {$settle * 1e6}] ramp_end_us [expr {$edge * 1e6}]
}

proc measure_dip {path} {
    set data [read_columns $path {time vref va vb kick vdd}]
    set time [dict get $data time]
    check_rising $time time
    set vdd [dict get $data vdd]
    lassign [supply_return $time $vdd] back level

    # Locate the start of the dip
    set start ""
    set next -Inf
    while {[set next [crossing $time $vdd $level down $next]] ne "" && $next < $back} {
        set start $next
    }
    if {$start eq ""} {
        fail "vdd never falls from its final level before it returns"
    }
    set bottom Inf
    foreach t $time v $vdd {
        if {$t >= $start && $t <= $back} {
            set bottom [expr {min($bottom, $v)}]
        }
    }

    # Check the state ahead of the dip
    set before_from [expr {$start - 10e-6}]
    set before [window_mean $time [dict get $data vref] $before_from $start]
    require_working $time $data $before_from $start "in the 10 us before the dip"

    set settle [settle_from $time $data $back]
    set end [lindex $time end]
    set after [window_mean $time [dict get $data vref] [expr {$end - 10e-6}] $end]
    list settle_us [expr {$settle * 1e6}] \
        shift_mv [expr {abs($after - $before) * 1e3}] \
        dip_v $bottom \
        dip_us [expr {($back - $start) * 1e6}]
}

# Parameters of the devices whose names match a pattern, from ngspice's 'show',
# as {device {parameter value ...}}; '?????????' marks a parameter that the
# device type does not have. show cuts names to 21 characters, so a matching
# name seen twice is refused rather than merged.
proc read_show {path parameters pattern} {
    set lines [read_lines $path data]
    set result [dict create]
    set devices {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        if {$key eq "device"} {
            set devices [lrange $fields 1 end]
            continue
        }
        if {$key ni $parameters} {
            continue
        }
        set values [lrange $fields 1 end]
        if {[llength $values] != [llength $devices]} {
            fail "$path:$line_number: [llength $values] values of $key for [llength $devices] devices"
        }
        foreach device $devices value $values {
            if {![string match $pattern $device]} {
                continue
            }
            if {[dict exists $result $device $key]} {
                fail "$path:$line_number: device $device listed twice"
            }
            if {$value ne "?????????"} {
                dict set result $device $key [parse_number $value "$path:$line_number"]
            }
        }
    }
    if {[dict size $result] == 0} {
        fail "$path: no device $pattern has [join $parameters { or }]"
    }
    return $result
}

# Spread of the unit currents of one device group, in percent of their mean
proc unit_spread {currents count name} {
    if {[llength $currents] != $count} {
        fail "found [llength $currents] units of $name, expected $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$currents] / $count}]
    if {$mean <= 0} {
        fail "the units of $name carry no current"
    }
    set squares 0.0
    foreach value $currents {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    expr {100.0 * sqrt($squares / ($count - 1)) / $mean}
}

# The units deck holds va at 0.574 V and vq2 at 0.52 V, so each unit is told
# by its VBE, whatever the extraction named it; dummies sit at 0 V
proc measure_units {path} {
    set devices [read_show $path {ic vbe} q.xcore.*]
    set groups [dict create q1 {} q2 {}]
    dict for {device values} $devices {
        if {![dict exists $values ic] || ![dict exists $values vbe]} {
            fail "$path: $device lacks ic or vbe"
        }
        set vbe [dict get $values vbe]
        if {abs($vbe - 0.574) < 0.01} {
            dict lappend groups q1 [dict get $values ic]
        } elseif {abs($vbe - 0.52) < 0.01} {
            dict lappend groups q2 [dict get $values ic]
        } elseif {abs($vbe) > 0.01} {
            fail "$path: $device at VBE $vbe belongs to no group"
        }
    }
    list q1_spread_pct [unit_spread [dict get $groups q1] 25 Q1] \
        q2_spread_pct [unit_spread [dict get $groups q2] 200 Q2]
}

# Dispatch on the bench name
proc main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh measure.tcl BENCH \[DIR\]"
    }
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "no data folder, give DIR or set SIGNOFF_DIR"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set path [file join $folder $bench.txt]
    switch -- $bench {
        vref     {measure_vref $path}
        drift    {measure_drift $path}
        startup  -
        heavy_startup {measure_startup $path}
        current  {measure_current $path}
        psrr     {measure_psrr $path}
        lowv     {measure_lowv $path}
        loop     -
        heavy_loop -
        bufloop  {measure_loop $path}
        testpath   -
        testinputs {measure_testpath $path}
        tester   {measure_tester $path}
        testmode -
        heavy_testmode {measure_testmode $path}
        testoffset {measure_testoffset $path}
        nodes    {measure_nodes $path}
        testload {measure_testload $path}
        units    {measure_units $path}
        ramp1us  -
        ramp1ms  {measure_ramp $path}
        dip      {measure_dip $path}
        default  {fail "unknown bench $bench"}
    }
}

print_figures [list main $argv]
