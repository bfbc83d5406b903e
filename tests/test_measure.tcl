# Bench figure tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches measure.tcl]
# Generated inputs go to the build folder, which git ignores
set cases [file join [file dirname $here] build test_measure]
source [file join $here report.tcl]
set pi [expr {acos(-1)}]

# Build time grids
proc uniform {from to step} {
    set count [expr {round(($to - $from) / $step)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$from + $index * $step}]
    }
    return $times
}

# Cycle the step so that no two neighbours are spaced alike
proc uneven {from to step} {
    set pattern {0.25 1.75 0.6 1.4 1.0}
    set times [list $from]
    set t $from
    set index 0
    while {1} {
        set t [expr {$t + $step * [lindex $pattern [expr {$index % 5}]]}]
        incr index
        if {$t >= $to - 0.1 * $step} {
            break
        }
        lappend times $t
    }
    lappend times $to
}

proc join_grids {args} {
    lsort -real -unique [concat {*}$args]
}

# Write case files
proc write_table {case bench names rows} {
    set folder [file join $::cases $case]
    file mkdir $folder
    set channel [open [file join $folder $bench.txt] w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .8e" $value}] " "]
    }
    close $channel
}

proc write_state {case text {bench psrr}} {
    set folder [file join $::cases $case]
    file mkdir $folder
    set channel [open [file join $folder ${bench}_state.txt] w]
    puts -nonewline $channel $text
    close $channel
}

# Derive the broken copies of a good case
proc write_broken {bench good} {
    set source [file join $::cases $good]
    set channel [open [file join $source $bench.txt] r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set fields [regexp -all -inline {\S+} [lindex $lines 5]]
    set states [lsearch -all -inline -not -exact [glob -nocomplain -directory $source *.txt] \
        [file join $source $bench.txt]]

    set variants [dict create \
        missing {} \
        bad_field [lreplace $lines 5 5 [join [lreplace $fields 1 1 0.6x] " "]] \
        short_line [lreplace $lines 5 5 [join [lrange $fields 0 end-1] " "]] \
        no_column [lreplace $lines 0 0 [join [lreplace $header 1 1 spare] " "]]]
    dict for {variant content} $variants {
        set folder [file join $::cases ${bench}_$variant]
        file delete -force $folder
        file mkdir $folder
        if {$variant ne "missing"} {
            set channel [open [file join $folder $bench.txt] w]
            puts $channel [join $content \n]
            close $channel
        }
        foreach state $states {
            file copy -force $state $folder
        }
    }
}

# Run the script on a case
proc run {bench case} {
    set folder [file join $::cases $case]
    set status [catch {
        exec [info nameofexecutable] $::script $bench $folder 2>@1
    } output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            set code -1
        }
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] \
        "child process exited abnormally"]
    list $code [lsearch -all -inline -not -exact $lines ""]
}

# Check figures, an idle report, or an error
proc expect {label bench case expected {idle 0}} {
    lassign [run $bench $case] code lines
    set problems {}
    if {$code != 0} {
        lappend problems "exit code $code"
    }
    set figures {}
    set idle_lines 0
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "not running: *" $line]} {
            incr idle_lines
        } else {
            lappend problems "unexpected line"
        }
    }
    if {$idle_lines != $idle} {
        lappend problems "$idle_lines 'not running:' lines, expected $idle"
    }
    set names {}
    foreach {name value tolerance} $expected {
        lappend names $name
        if {![dict exists $figures $name]} {
            lappend problems "no $name"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend problems "$name is [dict get $figures $name], expected $value"
        }
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            lappend problems "unexpected figure $name"
        }
    }
    report $label $problems [join $lines \n]
}

proc expect_idle {label bench case {expected {}}} {
    expect $label $bench $case $expected 1
}

proc expect_error {label bench case} {
    lassign [run $bench $case] code lines
    set problems {}
    if {$code != 1} {
        lappend problems "exit code $code, expected 1"
    }
    if {[llength $lines] != 1 || ![string match "Error: *" [lindex $lines 0]]} {
        lappend problems "expected one 'Error:' line"
    }
    report $label $problems [join $lines \n]
}

proc expect_broken {bench} {
    foreach variant {missing bad_field short_line no_column} {
        expect_error "$bench $variant" $bench ${bench}_$variant
    }
}

file delete -force $cases
file mkdir $cases
puts "writing cases to $cases"

# Reference voltage
set times [join_grids [uneven 0 89.95e-6 0.7e-6] [uniform 90.01e-6 92e-6 0.02e-6] \
    [uneven 92e-6 100e-6 1.3e-6]]
set rows {}
foreach t $times {
    if {$t < 90e-6} {
        set vref [expr {0.59 - 500 * (90e-6 - $t)}]
    } else {
        set vref [expr {0.59 + 2000 * ($t - 90e-6)}]
    }
    set split [expr {$t < 85e-6 ? 0.02 : 0.001}]
    set kick [expr {$t < 80e-6 ? 0.5 : 0.01}]
    lappend rows [list $t $kick 0.3 $vref 1.0 [expr {0.3 + $split}]]
}
write_table vref_ramp vref {time kick va vref spare vb} $rows
set rows {}
foreach t $times {
    lappend rows [list $t 0.6 0.3 [expr {$t > 95e-6 && $t < 96e-6 ? 0.308 : 0.301}] 0.0]
}
write_table vref_idle vref {time vref va vb kick} $rows
write_table vref_short vref {time vref va vb kick} [lmap t [uniform 0 5e-6 0.1e-6] {
    list $t 0.6 0.3 0.3 0.0
}]

puts "bench vref"
expect "vref ramp, shuffled columns" vref vref_ramp {vref_mv 600.0 0.01}
expect_idle "vref split in window" vref vref_idle
expect_error "vref run shorter than window" vref vref_short
write_broken vref vref_ramp
expect_broken vref

# Temperature drift
proc write_drift {case temperatures body {kick_at ""}} {
    set rows {}
    foreach temperature $temperatures {
        set vref [apply [list T $body] $temperature]
        set kick [expr {$temperature == $kick_at ? 0.3 : 0.001}]
        lappend rows [list $temperature $vref 0.31 0.312 $kick]
    }
    write_table $case drift {temp vref va vb kick} $rows
}
set sweep [uniform -40 105 5]
write_drift drift_rising $sweep {expr {0.6 * (1 + 20e-6 * ($T - 25))}}
write_drift drift_falling $sweep {expr {0.6 * (1 - 20e-6 * ($T - 25))}}
write_drift drift_bow [uniform -55 125 5] {expr {0.6 - 2e-7 * ($T - 30) ** 2}}
write_drift drift_idle $sweep {expr {0.6}} 60
write_drift drift_narrow [uniform -20 105 5] {expr {0.6}}

puts "bench drift"
# Rising: max 0.60096 at 105 C, min 0.59922 at -40 C
expect "drift rising" drift drift_rising \
    [list drift_ppm [expr {0.00174 / 0.60009 / 145 * 1e6}] 1e-4]
# Falling: max 0.60078 at -40 C, min 0.59904 at 105 C
expect "drift falling" drift drift_falling \
    [list drift_ppm [expr {0.00174 / 0.59991 / 145 * 1e6}] 1e-4]
# Bow: max 0.6 at 30 C, min 0.598195 at 125 C, sweep of 180 C
expect "drift bow" drift drift_bow \
    [list drift_ppm [expr {0.001805 / 0.5990975 / 180 * 1e6}] 1e-4]
expect_idle "drift kick at 60 C" drift drift_idle
expect_error "drift sweep from -20 C" drift drift_narrow
write_broken drift drift_rising
expect_broken drift

# Startup
proc write_startup {case body} {
    set times [join_grids [uniform 0 30e-6 0.02e-6] [uniform 30e-6 100e-6 0.5e-6]]
    set rows {}
    foreach t $times {
        lassign [apply [list t $body] $t] vref kick
        set split [expr {0.05 * exp(-$t / 2e-6)}]
        lappend rows [list $t $vref 0.3 [expr {0.3 + $split}] $kick]
    }
    write_table $case startup {time vref va vb kick} $rows
}
write_startup startup_rise {
    list [expr {0.6 * (1 - exp(-$t / 3e-6))}] [expr {0.8 * exp(-$t / 2e-6)}]
}
write_startup startup_fall {
    list [expr {0.6 * (1 + 0.5 * exp(-$t / 2e-6))}] 0.0
}
write_startup startup_kick {
    list [expr {0.6 * (1 - exp(-$t / 3e-6))}] [expr {$t > 95e-6 ? 0.2 : 0.0}]
}
write_startup startup_drifting {
    list [expr {6600 * $t}] 0.0
}

puts "bench startup"
expect "startup rise, tau 3 us" startup startup_rise \
    [list settle_us [expr {3 * log(100)}] 0.005]
expect "startup fall, tau 2 us" startup startup_fall \
    [list settle_us [expr {2 * log(50)}] 0.005]
expect_idle "startup kick in last 10 us" startup startup_kick
expect_idle "startup never settles" startup startup_drifting
write_broken startup startup_rise
expect_broken startup

# Supply current
set times [join_grids [uneven 0 79.9e-6 0.9e-6] [uniform 80.02e-6 82e-6 0.02e-6] \
    [uneven 82e-6 100e-6 1.1e-6]]
set rows {}
foreach t $times {
    if {$t < 80e-6} {
        set idd [expr {10e-6 + 1.0 * (80e-6 - $t)}]
    } else {
        set idd [expr {10e-6 + 0.2 * ($t - 80e-6)}]
    }
    lappend rows [list $t $idd 0.3 0.301 0.0]
}
write_table current_ramp current {time idd va vb kick} $rows
write_table current_idle current {time idd va vb kick} \
    [lmap t [uniform 0 100e-6 0.5e-6] {list $t 12e-6 0.3 0.306 0.0}]

puts "bench current"
expect "current ramp 10 to 14 uA" current current_ramp {idd_ua 12.0 0.001}
expect_idle "current split 6 mV" current current_idle
write_broken current current_ramp
expect_broken current

# Supply rejection
proc bump {f center} {
    expr {exp(-(log10($f / $center) ** 2) / 0.02)}
}
proc write_psrr {case first last} {
    set rows {}
    for {set k $first} {$k <= $last} {incr k} {
        set f [expr {10 ** ($k / 20.0)}]
        set magnitude [expr {1e-3 + 0.01 * [bump $f 1e3] + 0.1 * [bump $f 1e5]}]
        set angle [expr {-atan($f / 1e3)}]
        set offset [expr {0.02 * [bump $f 100] + 0.5 * [bump $f 1e5]}]
        lappend rows [list $f \
            [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}] \
            [expr {1 - $offset * cos(0.7)}] [expr {-$offset * sin(0.7)}]]
    }
    write_table $case psrr {frequency hr hi gr gi} $rows
}
set good_state "va = 0.312\nvb = 0.3135\nkick = 0.002\n"
foreach {case first last state} [list \
        psrr_peaks 0 120 $good_state \
        psrr_idle 0 120 "va = 0.312\nvb = 0.3135\nkick = 0.4\n" \
        psrr_from_20hz 26 120 $good_state \
        psrr_to_5khz 0 74 $good_state \
        psrr_no_state 0 120 "" \
        psrr_bad_state 0 120 "va = 0.312\nvb 0.3135\nkick = 0.002\n" \
        psrr_state_no_kick 0 120 "va = 0.312\nvb = 0.3135\n"] {
    write_psrr $case $first $last
    if {$state ne ""} {
        write_state $case $state
    }
}

puts "bench psrr"
expect "psrr peaks at 1 kHz and 100 kHz" psrr psrr_peaks \
    [list psrr_db [expr {-20 * log10(0.011)}] 0.001 vg_tracking_pct 2.0 0.001]
expect_idle "psrr kick at operating point" psrr psrr_idle
expect_error "psrr sweep from 20 Hz" psrr psrr_from_20hz
expect_error "psrr sweep to 5 kHz" psrr psrr_to_5khz
expect_error "psrr no state file" psrr psrr_no_state
expect_error "psrr garbled state line" psrr psrr_bad_state
expect_error "psrr state without kick" psrr psrr_state_no_kick
write_broken psrr psrr_peaks
expect_broken psrr

# Low supply
# ngspice's 'show' blocks: devices three to a block, one line a parameter
proc write_show {path devices parameters} {
    set channel [open $path w]
    for {set first 0} {$first < [llength $devices]} {incr first 3} {
        set block [lrange $devices $first [expr {$first + 2}]]
        puts $channel " PSP103VA: A simulator independent device loaded with OSDI"
        puts $channel "     device [join [lmap device $block {lindex $device 0}] { }]"
        set index 1
        foreach parameter $parameters {
            puts $channel "[format %11s $parameter] [join [lmap device $block {lindex $device $index}] { }]"
            incr index
        }
        puts $channel ""
    }
    close $channel
}

proc write_lowv {case leg_a leg_b {bad_low 0} {bad_high 0} {step 1} {pair_1 0.090} {pair_2 0.110} {pair_time 49.5e-6}} {
    set times [join_grids [uneven 0 100e-6 0.3e-6] [uniform 49.9e-6 50.2e-6 0.01e-6]]
    set rows {}
    foreach t $times {
        set vdd 1.08
        if {$step && $t >= 50.1e-6} {
            set vdd 1.32
        } elseif {$step && $t > 50e-6} {
            set vdd [expr {1.08 + 0.24 * ($t - 50e-6) / 0.1e-6}]
        }
        set vref [expr {0.6 - 0.02 * exp(-$t / 3e-6)}]
        if {$t > 50.05e-6} {
            set vref [expr {$vref + 1.2e-3 * (1 - exp(-($t - 50.05e-6) / 2e-6))}]
        }
        set early [expr {$t < 38e-6}]
        set sda [expr {$early ? 0.05 : 0.25}]
        set sdb [expr {$early ? 0.05 : 0.25}]
        set kick [expr {$bad_low && $t > 45e-6 && $t < 46e-6 ? 0.3 : 0.0}]
        set vb [expr {$bad_high && $t > 95e-6 ? 0.31 : 0.3}]
        lappend rows [list $t $vref 0.3 $vb $kick $vdd \
            $sda [expr {0.25 - $leg_a}] $sdb [expr {0.25 - $leg_b}]]
    }
    write_table $case lowv {time vref va vb kick vdd sda ssa sdb ssb} $rows

    # two fingers of each side of the pair, two dummies at 0 V, a resistor
    # without vds, and two mirror devices outside the core whose names were
    # cut to the same 21 characters
    set folder [file join $::cases $case]
    set devices [list \
        [list n.xdut.xcore.x71.nsg1 0.2 [expr {0.2 - $pair_1 - 0.004}]] \
        [list n.xdut.xcore.x161.nsg 0.2 [expr {0.2 - $pair_2}]] \
        [list n.xdut.xcore.x107.nsg 0 0.05] \
        [list n.xdut.xcore.x203.nsg 0.2 [expr {0.2 - $pair_1}]] \
        [list n.xdut.xcore.x12.nr1 ????????? ?????????] \
        [list n.xdut.xcore.x280.nsg 0.2 [expr {0.2 - $pair_2 - 0.003}]] \
        [list n.xdut.xcore.x291.nsg 0 0.05] \
        [list n.xdut.xmirror.xma.n 0.01 0.3] \
        [list n.xdut.xmirror.xma.n 0.02 0.3]]
    write_show [file join $folder lowv_pair.txt] $devices {vds vdss}
    set channel [open [file join $folder lowv_pair_time.txt] w]
    puts $channel "time [format %.4E $pair_time]"
    close $channel
}
write_lowv lowv_b_smaller 0.120 0.080
write_lowv lowv_a_smaller 0.070 0.095 0 0 1 0.130 0.085
write_lowv lowv_idle 0.120 0.080 1 0
write_lowv lowv_idle_high 0.120 0.080 0 1
write_lowv lowv_no_step 0.120 0.080 0 0 0
write_lowv lowv_pair_late 0.120 0.080 0 0 1 0.090 0.110 50.5e-6
write_lowv lowv_pair_early 0.120 0.080 0 0 1 0.090 0.110 39.5e-6
write_lowv lowv_pair_missing 0.120 0.080
file delete [file join $cases lowv_pair_missing lowv_pair.txt]
write_lowv lowv_time_missing 0.120 0.080
file delete [file join $cases lowv_time_missing lowv_pair_time.txt]
write_lowv lowv_pair_garbled 0.120 0.080
set channel [open [file join $cases lowv_pair_garbled lowv_pair.txt] r]
set text [read $channel]
close $channel
set channel [open [file join $cases lowv_pair_garbled lowv_pair.txt] w]
puts -nonewline $channel [string map {" 0.2 " " 0.2x "} $text]
close $channel
write_lowv lowv_pair_twice 0.120 0.080
write_show [file join $cases lowv_pair_twice lowv_pair.txt] \
    {{n.xdut.xcore.x71.nsg1 0.2 0.1} {n.xdut.xcore.x71.nsg1 0.2 0.05} {n.xdut.xcore.x161.nsg 0.2 0.1}} {vds vdss}
write_lowv lowv_pair_dummies 0.120 0.080
write_show [file join $cases lowv_pair_dummies lowv_pair.txt] \
    {{n.xdut.xcore.x107.nsg 0 0.05} {n.xdut.xcore.x291.nsg 0 0.05} {n.xdut.xmirror.xma.n 0.2 0.1}} {vds vdss}

puts "bench lowv"
# each side has one finger at its margin and one a few mV above it
expect "lowv leg b smaller" lowv lowv_b_smaller \
    {started 1 0 line_mv 1.2 0.001 headroom_mv 80.0 0.001 pair_headroom_mv 90.0 0.001}
expect "lowv leg a smaller" lowv lowv_a_smaller \
    {started 1 0 line_mv 1.2 0.001 headroom_mv 70.0 0.001 pair_headroom_mv 85.0 0.001}
expect_error "lowv pair written after the step" lowv lowv_pair_late
expect_error "lowv pair written before the window" lowv lowv_pair_early
expect_error "lowv no pair file" lowv lowv_pair_missing
expect_error "lowv no pair time file" lowv lowv_time_missing
expect_error "lowv garbled pair value" lowv lowv_pair_garbled
expect_error "lowv only dummies in the core" lowv lowv_pair_dummies
expect_error "lowv finger name cut to the same 21 characters twice" lowv lowv_pair_twice
expect_idle "lowv kick before step" lowv lowv_idle {started 0 0}
expect_idle "lowv split at the end" lowv lowv_idle_high \
    {started 1 0 headroom_mv 80.0 0.001 pair_headroom_mv 90.0 0.001}
expect_error "lowv no supply step" lowv lowv_no_step
write_broken lowv lowv_b_smaller
expect_broken lowv

# Loop gain
proc write_loop {case bench gain poles {last 8}} {
    set rows {}
    for {set k 0} {$k <= 40 * $last} {incr k} {
        set f [expr {10 ** ($k / 40.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            set x [expr {$f / $pole}]
            set denominator [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $denominator}] \
                [expr {($im - $re * $x) / $denominator}]] re im
        }
        lappend rows [list $f $re $im]
    }
    write_table $case $bench {frequency tr ti} $rows
    write_state $case "va = 0.312\nvb = 0.3135\nkick = 0.002\n" $bench
}
write_loop loop_two_pole loop 1000 {100 1e6}
write_loop loop_three_pole loop 1000 {100 10e3 20e3}
write_loop loop_low_gain loop 0.5 {100 1e6}
write_loop loop_never loop 1000 {1e6 1e7} 5
write_loop bufloop_two_pole bufloop 1000 {100 30e3}
write_loop bufloop_low_gain bufloop 0.5 {100 1e6}
write_loop loop_dead loop 1000 {100 1e6}
write_state loop_dead "va = 0.001\nvb = 0.02\nkick = 1.1\n" loop
write_loop bufloop_kick bufloop 1000 {100 30e3}
write_state bufloop_kick "va = 0.312\nvb = 0.3135\nkick = 0.4\n" bufloop
write_loop loop_no_state loop 1000 {100 1e6}
file delete [file join $cases loop_no_state loop_state.txt]
write_loop bufloop_psrr_state bufloop 1000 {100 30e3}
file rename [file join $cases bufloop_psrr_state bufloop_state.txt] \
    [file join $cases bufloop_psrr_state psrr_state.txt]

puts "bench loop and bufloop"
# Unity and margin solved by bisection on the exact two- and three-pole forms
expect "loop poles 100 Hz, 1 MHz" loop loop_two_pole \
    {unity_khz 99.5085 0.1 pm_deg 84.3749 0.05 dc_gain_db 60.0 0.001}
expect "loop three poles, negative margin" loop loop_three_pole \
    {unity_khz 24.2525 0.05 pm_deg -27.845 0.05 dc_gain_db 60.0 0.001}
expect_idle "loop gain 0.5" loop loop_low_gain
expect_idle "loop never crosses" loop loop_never
expect "bufloop poles 100 Hz, 30 kHz" bufloop bufloop_two_pole \
    {unity_khz 50.8287 0.05 pm_deg 30.6626 0.05 dc_gain_db 60.0 0.001}
expect_idle "bufloop gain 0.5" bufloop bufloop_low_gain
expect_idle "loop dead core" loop loop_dead
expect_idle "bufloop kick at operating point" bufloop bufloop_kick
expect_error "loop no state file" loop loop_no_state
expect_error "bufloop reads only its own state" bufloop bufloop_psrr_state
write_broken loop loop_two_pole
expect_broken loop
write_broken bufloop bufloop_two_pole
expect_broken bufloop

# Test path
proc write_testpath {case sequence offsets {dead_slot -1}} {
    set inputs {0.10 0.35 0.60 0.85}
    set rows {}
    set count [llength $sequence]
    foreach t [uniform 0 [expr {$count * 10e-6}] 0.05e-6] {
        set slot [expr {min(int($t / 10e-6 + 1e-9), $count - 1)}]
        set start [expr {$slot * 10e-6}]
        set k [lindex $sequence $slot]
        set sel $k
        set previous [lindex $sequence [expr {$slot - 1}]]
        if {$slot > 0 && $t - $start < 0.049e-6} {
            set sel [expr {($previous + $k) / 2.0}]
        }
        set pad [expr {[lindex $inputs [expr {min($k, 3)}]] + [lindex $offsets $slot]
            + 0.05 * exp(-($t - $start) / 0.5e-6)}]
        set kick [expr {$slot == $dead_slot && $t - $start > 9e-6 ? 0.9 : 0.0}]
        lappend rows [list $t $pad {*}$inputs $sel 0.3 0.3012 $kick]
    }
    write_table $case testpath {time pad in0 in1 in2 in3 sel va vb kick} $rows
}
write_testpath testpath_sweep {0 1 2 3 0} {5e-3 -1.2e-3 0.4e-3 -0.7e-3 0.3e-3}
write_testpath testpath_pair {1 3} {0.2e-3 -0.9e-3}
write_testpath testpath_none {5 5} {0 0}
write_testpath testpath_kick {0 1 2 3} {0 0 0 0} 2

puts "bench testpath"
expect "testpath worst first, sel 0 1 2 3 0" testpath testpath_sweep {
    error_in0_mv 0.3 0.001 error_in1_mv 1.2 0.001 error_in2_mv 0.4 0.001
    error_in3_mv 0.7 0.001 error_mv 1.2 0.001
}
expect "testpath worst last, sel 1 3" testpath testpath_pair {
    error_in1_mv 0.2 0.001 error_in3_mv 0.9 0.001 error_mv 0.9 0.001
}
expect_error "testpath sel at 5" testpath testpath_none
expect_idle "testpath kick while input 2 is read" testpath testpath_kick
write_broken testpath testpath_sweep
expect_broken testpath

# Copy a case under another bench's name
proc copy_case {from to bench} {
    set folder [file join $::cases $to]
    file mkdir $folder
    file copy -force [file join $::cases $from testpath.txt] [file join $folder $bench.txt]
}
copy_case testpath_pair testinputs_pair testinputs

puts "bench testinputs"
expect "testinputs reads like testpath" testinputs testinputs_pair {
    error_in1_mv 0.2 0.001 error_in3_mv 0.9 0.001 error_mv 0.9 0.001
}
expect_error "testinputs, no file" testinputs testpath_pair

# Tester procedure
# Supply up at 10 us, test mode from 20 us, trim written at 35 us, sel stepped at 40, 60, 80 and
# 100 us, reads from 30, 55, 75, 95 and 115 us for 4 us each, exit at 121 us.
proc write_tester {case untrimmed offsets {options {}}} {
    set settings [dict merge {
        sequence {0 1 2 3 0} marks {1 2 3 4 5} leave 121e-6 slow_read -1 dead_read -1
        stop 125e-6 first {} before 8 written "" no_exit 0
    } $options]
    dict with settings {}
    set nodes [list $untrimmed 0.574 0.57402 0.519]
    if {$written eq ""} {
        set reading [expr {($untrimmed + [lindex $offsets 0]) * 1e3}]
        set written [expr {min(15, max(0,
            round(8 + (600.0 - $reading) / (0.00494 * $reading))))}]
    }
    set trimmed [expr {$untrimmed * (1 + 0.00494 * ($written - 8))}]
    set reads {30e-6 55e-6 75e-6 95e-6 115e-6}
    set changes {20e-6 40e-6 60e-6 80e-6 100e-6}
    set rows {}
    foreach t [uniform 0 $stop 0.05e-6] {
        set supply [expr {$t < 10e-6 ? 1.2 * $t / 10e-6 : 1.2}]
        set done [expr {$t >= 123e-6 ? 1.0 : 0.0}]
        set entered [expr {$t >= 20e-6 && ($no_exit || $t < $leave)}]
        set en [expr {$entered ? $supply : 0.0}]
        set code [expr {$t < 35e-6 ? $before : $written}]
        set vref [expr {$t < 35e-6 ? $untrimmed : $trimmed}]
        set inputs [lreplace $nodes 0 0 $vref]

        # Find the stretch of the procedure and its read
        set slot -1
        foreach change $changes {
            if {$t >= $change} {
                incr slot
            }
        }
        set read 0
        foreach from $reads mark $marks {
            if {$t >= $from && $t <= $from + 4e-6} {
                set read $mark
            }
        }
        set k [expr {$slot < 0 || !$entered ? 0 : [lindex $sequence $slot]}]
        set pad 0.0
        set kick 0.0
        if {$slot >= 0 && $entered} {
            set start [lindex $changes $slot]
            set tau [expr {$slot == $slow_read ? 20e-6 : 0.5e-6}]
            set pad [expr {[lindex $inputs $k] + [lindex $offsets $slot]
                + 0.05 * exp(-($t - $start) / $tau)}]
            set kick [expr {$slot == $dead_read && $t - $start > 17e-6 ? 0.9 : 0.0}]
        }
        set s0 [expr {$k & 1 ? $supply : 0.0}]
        set s1 [expr {$k & 2 ? $supply : 0.0}]
        set pins [lmap weight {1 2 4 8} {expr {$code & $weight ? $supply : 0.0}}]

        # The simulator's first row can hold tiny values of either sign for en and the supply
        if {$t == 0 && $first ne ""} {
            lassign $first en supply
        }
        lappend rows [list $t $pad {*}$inputs $en $s0 $s1 $supply $done 0.574 0.57402 $kick \
            $read {*}$pins]
    }
    write_table $case tester \
        {time pad in0 in1 in2 in3 en s0 s1 supply done va vb kick read t0 t1 t2 t3} $rows
}
write_tester tester_low 0.591 {0.3e-3 -1.2e-3 0.4e-3 -0.7e-3 0.2e-3}
write_tester tester_high 0.606 {0.2e-3 0.1e-3 -0.3e-3 -0.4e-3 -2.5e-3}
write_tester tester_clip 0.5769 {0 0 0 0 0}
write_tester tester_boundary 0.592680397 {0 0 0 0 0} {written 10}
write_tester tester_wrong_code 0.591 {0.3e-3 -1.2e-3 0.4e-3 -0.7e-3 0.2e-3} {written 10}
write_tester tester_unprogrammed 0.5769 {0 0 0 0 0} {before 0}
write_tester tester_never 0.6 {0 0 0 0 0} {leave 0}
write_tester tester_leaves 0.6 {0 0 0 0 0} {leave 70e-6}
write_tester tester_stays 0.6 {0 0 0 0 0} {no_exit 1}
write_tester tester_skip 0.6 {0 0 0 0 0} {sequence {0 2 3 0 1}}
write_tester tester_unmarked 0.6 {0 0 0 0 0} {marks {1 2 3 0 5}}
write_tester tester_slow 0.6 {0 0 0 0 0} {slow_read 2}
write_tester tester_kick 0.6 {0 0 0 0 0} {dead_read 1}
write_tester tester_cut 0.6 {0 0 0 0 0} {stop 118e-6}
foreach {case first} {low {2.5e-46 -6.7e-55} high {-2.5e-46 6.7e-55} above {2.5e-46 6.7e-55}} {
    write_tester tester_tiny_$case 0.591 {0.3e-3 -1.2e-3 0.4e-3 -0.7e-3 0.2e-3} [list first $first]
}

puts "bench tester"
set tester_low {
    entered 1 0 vref_untrimmed_mv 591.3 0.001 code 11 0 vref_trimmed_mv 599.95862 0.001
    trim_error_mv 0.04138 0.001 va_mv 572.8 0.001 vb_mv 574.42 0.001 vq2_mv 518.3 0.001
    error_vref_mv 0.3 0.001 error_va_mv 1.2 0.001 error_vb_mv 0.4 0.001 error_vq2_mv 0.7 0.001
    error_trimmed_mv 0.2 0.001 error_mv 1.2 0.001
}
expect "tester low part, code 11, worst second" tester tester_low $tester_low
expect "tester high part, code 6, worst last" tester tester_high {
    entered 1 0 vref_untrimmed_mv 606.2 0.001 code 6 0 vref_trimmed_mv 597.51272 0.001
    trim_error_mv 2.48728 0.001 va_mv 574.1 0.001 vb_mv 573.72 0.001 vq2_mv 518.6 0.001
    error_vref_mv 0.2 0.001 error_va_mv 0.1 0.001 error_vb_mv 0.3 0.001 error_vq2_mv 0.4 0.001
    error_trimmed_mv 2.5 0.001 error_mv 2.5 0.001
}
expect "tester code limited to 15" tester tester_clip {
    entered 1 0 vref_untrimmed_mv 576.9 0.001 code 15 0 vref_trimmed_mv 596.849202 0.001
    trim_error_mv 3.150798 0.001 va_mv 574 0.001 vb_mv 574.02 0.001 vq2_mv 519 0.001
    error_vref_mv 0 0.001 error_va_mv 0 0.001 error_vb_mv 0 0.001 error_vq2_mv 0 0.001
    error_trimmed_mv 0 0.001 error_mv 0 0.001
}
expect "tester code 10 at the boundary of 10 and 11" tester tester_boundary {
    entered 1 0 vref_untrimmed_mv 592.680397 0.001 code 10 0 vref_trimmed_mv 598.536079 0.001
    trim_error_mv 1.463921 0.001 va_mv 574 0.001 vb_mv 574.02 0.001 vq2_mv 519 0.001
    error_vref_mv 0 0.001 error_va_mv 0 0.001 error_vb_mv 0 0.001 error_vq2_mv 0 0.001
    error_trimmed_mv 0 0.001 error_mv 0 0.001
}
expect_error "tester writes code 10 where the formula gives 11" tester tester_wrong_code
expect_error "tester reads VREF with trim at 0000" tester tester_unprogrammed
expect "tester never enters" tester tester_never {entered 0 0}
expect "tester leaves test mode before the last read" tester tester_leaves {entered 0 0}
expect_error "tester never leaves test mode" tester tester_stays
expect_error "tester select lines skip input 1" tester tester_skip
expect_error "tester fourth read unmarked" tester tester_unmarked
expect_idle "tester pad still settling in the read of vb" tester tester_slow
expect_idle "tester kick in the read of va" tester tester_kick
expect_error "tester run cut short at 118 us" tester tester_cut
foreach case {low high above} {
    expect "tester first row tiny, supply $case" tester tester_tiny_$case $tester_low
}
write_broken tester tester_low
expect_broken tester

# Test mode
proc write_testmode {case {rise_step 3e-3} {rise_tau 2e-6} {fall_step -8e-3} \
        {fall_tau 1e-6} {falls 1} {split_from 1} {split_to 1} {held 0}} {
    set times [join_grids [uniform 0 100e-6 0.25e-6] [uniform 19.9e-6 35e-6 0.01e-6] \
        [uniform 59.9e-6 75e-6 0.01e-6]]
    set rows {}
    foreach t $times {
        set en [expr {min(1.2, max(0.0, 1.2 * ($t - 19.95e-6) / 0.1e-6))}]
        if {$falls} {
            set en [expr {$en - min(1.2, max(0.0, 1.2 * ($t - 59.95e-6) / 0.1e-6))}]
        }
        set vref [expr {0.6 + 0.01 * exp(-$t / 1e-6)}]
        if {$t >= 20e-6} {
            set vref [expr {$vref + $rise_step * exp(-($t - 20e-6) / $rise_tau)}]
        }
        if {$t >= 20e-6 && $t < 60e-6} {
            set vref [expr {$vref + $held * (1 - exp(-($t - 20e-6) / 0.1e-6))}]
        }
        if {$t >= 60e-6} {
            set vref [expr {$vref + $fall_step * exp(-($t - 60e-6) / $fall_tau)
                + $held * exp(-($t - 60e-6) / $fall_tau)}]
        }
        set vb [expr {$t >= $split_from && $t <= $split_to ? 0.31 : 0.3005}]
        lappend rows [list $t $vref $en 0.3 $vb 0.0]
    }
    write_table $case testmode {time vref en va vb kick} $rows
}
write_testmode testmode_rise_slower
write_testmode testmode_fall_slower -2e-3 1e-6 6e-3 2e-6
write_testmode testmode_no_fall 3e-3 2e-6 -8e-3 1e-6 0
write_testmode testmode_split_entry 3e-3 2e-6 -8e-3 1e-6 1 20e-6 23e-6
write_testmode testmode_split_exit 3e-3 2e-6 -8e-3 1e-6 1 56e-6 58e-6
write_testmode testmode_split_end 3e-3 2e-6 -8e-3 1e-6 1 97e-6 98e-6
write_testmode testmode_low 3e-3 2e-6 -8e-3 1e-6 1 1 1 -0.8e-3
write_testmode testmode_high 3e-3 2e-6 -8e-3 1e-6 1 1 1 0.3e-3

puts "bench testmode"
expect "testmode rise recovers slower" testmode testmode_rise_slower \
    [list excursion_mv 8.0 0.001 recovery_us [expr {2 * log(6)}] 0.003 shift_mv 0 1e-5]
expect "testmode fall recovers slower" testmode testmode_fall_slower \
    [list excursion_mv 6.0 0.001 recovery_us [expr {2 * log(12)}] 0.003 shift_mv 0 1e-5]
# Held 0.8 mV low, VREF never comes back into the band before exit
expect "testmode held 0.8 mV low" testmode testmode_low \
    [list excursion_mv 8.8 0.001 recovery_us 40.0 0.02 shift_mv 0.8 0.001]
expect "testmode held 0.3 mV high" testmode testmode_high \
    [list excursion_mv 7.7 0.001 recovery_us [expr {2 * log(15)}] 0.003 shift_mv 0.3 0.001]
expect_error "testmode en never falls" testmode testmode_no_fall
expect_idle "testmode split right after entry" testmode testmode_split_entry
expect_idle "testmode split before exit" testmode testmode_split_exit
expect_idle "testmode split at the end" testmode testmode_split_end
write_broken testmode testmode_rise_slower
expect_broken testmode

# Test path offset
# The 1 mV ripple has a 2 us period, so it averages out over the last 10 us.
proc write_testoffset {case offset {kick_from 1}} {
    set rows {}
    foreach t [uneven 0 60e-6 0.05e-6] {
        set pad [expr {0.6 + $offset + 0.05 * exp(-$t / 2e-6)
            + 1e-3 * sin(2 * $::pi * $t / 2e-6)}]
        set kick [expr {$t >= $kick_from ? 0.9 : 0.0}]
        lappend rows [list $t $pad 0.6 0.3 0.3004 $kick]
    }
    write_table $case testoffset {time pad vref va vb kick} $rows
}
write_testoffset testoffset_low -0.7e-3
write_testoffset testoffset_high 1.3e-3
write_testoffset testoffset_kick 0.2e-3 55e-6

puts "bench testoffset"
expect "testoffset pad 0.7 mV low" testoffset testoffset_low {offset_mv -0.7 0.002}
expect "testoffset pad 1.3 mV high" testoffset testoffset_high {offset_mv 1.3 0.002}
expect_idle "testoffset kick in the window" testoffset testoffset_kick
write_broken testoffset testoffset_low
expect_broken testoffset

# Tester's nodes
# The pad sits 0.3 mV under VREF, vb 0.05 mV over va and vq2 55 mV under it, with the columns
# shuffled; the 1 mV ripple has a 2 us period, so it averages out over the last 10 us.
proc write_nodes {case {kick_from 1}} {
    set rows {}
    foreach t [uneven 0 60e-6 0.05e-6] {
        set settle [expr {0.05 * exp(-$t / 2e-6) + 1e-3 * sin(2 * $::pi * $t / 2e-6)}]
        set vref [expr {0.6012 + $settle}]
        set va [expr {0.5741 + $settle}]
        set kick [expr {$t >= $kick_from ? 0.9 : 0.0}]
        lappend rows [list $t [expr {$va - 0.055}] $kick [expr {$vref - 0.3e-3}] \
            [expr {$va + 0.05e-3}] $vref $va]
    }
    write_table $case nodes {time vq2 kick pad vb vref va} $rows
}
write_nodes nodes_settled
write_nodes nodes_kick 55e-6

puts "bench nodes"
expect "nodes, pad 0.3 mV under VREF" nodes nodes_settled {
    vref_mv 601.2 0.002 pad_mv 600.9 0.002 offset_mv -0.3 0.002
    va_mv 574.1 0.002 split_mv 0.05 0.0005 ptat_mv 55.0 0.002
}
expect_idle "nodes, kick in the window" nodes nodes_kick
write_broken nodes nodes_settled
expect_broken nodes

# Test path load
proc write_testload {case shift {dead ""}} {
    set rows {}
    foreach t [uneven 0 60e-6 0.05e-6] {
        set vref [expr {0.6 + $shift + 0.02 * exp(-$t / 3e-6)}]
        set bare [expr {0.6 + 0.02 * exp(-$t / 3e-6)}]
        set kicks [dict create dut 0.0 bare 0.0]
        if {$dead ne "" && $t > 52e-6} {
            dict set kicks $dead 0.9
        }
        lappend rows [list $t $vref $bare 0.3 0.3002 [dict get $kicks dut] \
            0.31 0.3103 [dict get $kicks bare]]
    }
    write_table $case testload \
        {time vref bare dut_va dut_vb dut_kick bare_va bare_vb bare_kick} $rows
}
write_testload testload_high 0.2e-3
write_testload testload_low -0.45e-3
write_testload testload_dead_dut 0 dut
write_testload testload_dead_bare 0 bare

puts "bench testload"
expect "testload 0.2 mV high" testload testload_high {shift_mv 0.2 0.001}
expect "testload 0.45 mV low" testload testload_low {shift_mv 0.45 0.001}
expect_idle "testload kick in the macro" testload testload_dead_dut
expect_idle "testload kick in the bare copy" testload testload_dead_bare
write_broken testload testload_high
expect_broken testload

# HBT unit currents and VBE, in the block layout of ngspice's 'show q : ic vbe';
# names as the extraction gives them, Q2 first, with four dummies at 0 V
proc write_units {case q1 q2 {garble ""} {q1_vbe 0.574}} {
    set devices {}
    set index 0
    foreach vbe [list 0.52 $q1_vbe 0] values [list $q2 $q1 {0 0 0 0}] {
        foreach value $values {
            # show cuts names to 21 characters
            lappend devices [list [string range "q.xcore.x$index.qnpn13g2" 0 20] $value $vbe]
            incr index
        }
    }
    if {$garble ne ""} {
        lset devices 4 1 $garble
    }
    file mkdir [file join $::cases $case]
    write_show [file join $::cases $case units.txt] $devices {ic vbe}
}

# count values alternating mean (1 + ratio) and mean (1 - ratio), starting high
proc alternating {count mean ratio} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$mean * (1 + ($index % 2 ? -$ratio : $ratio))}]
    }
    return $values
}

set q1_wide [alternating 25 1e-6 0.1]
set q2_narrow [alternating 200 8e-6 0.02]
set q1_narrow [alternating 25 1e-6 0.02]
set q2_wide [alternating 200 8e-6 0.1]
write_units units_q1_wide $q1_wide $q2_narrow
write_units units_q2_wide $q1_narrow $q2_wide
write_units units_shared [lrepeat 25 1e-6] [lrepeat 200 8e-6]
write_units units_short [lrange $q1_wide 0 23] $q2_narrow
write_units units_garbled $q1_wide $q2_narrow 1.0e-6x
write_units units_dead [lrepeat 25 0] $q2_narrow
write_units units_stray $q1_wide $q2_narrow "" 0.55

puts "bench units"
# 200 values at +-r: sample sigma r sqrt(200 / 199) of the mean, so 10.0251 % and 2.00502 %.
# 25 values, 13 at 1 + r and 12 at 1 - r: mean 1 + r / 25, so 10.1574 % at r = 0.1 and
# 2.03798 % at r = 0.02, by hand.
expect "units, Q1 spread wider" units units_q1_wide \
    [list q1_spread_pct 10.1574 1e-3 q2_spread_pct 2.00502 1e-3]
expect "units, Q2 spread wider" units units_q2_wide \
    [list q1_spread_pct 2.03798 1e-3 q2_spread_pct 10.0251 1e-3]
expect "units, one shared draw" units units_shared \
    [list q1_spread_pct 0 1e-9 q2_spread_pct 0 1e-9]
expect_error "units, 24 units of Q1" units units_short
expect_error "units, garbled current" units units_garbled
expect_error "units, Q1 carries no current" units units_dead
expect_error "units, no file" units units_none
expect_error "units, Q1 at a VBE of no group" units units_stray

# Supply ramps
proc write_ramp {case bench ramp body {end ""}} {
    if {$end eq ""} {
        set end [expr {$ramp + 100e-6}]
    }
    set times [join_grids [uneven 0 [expr {0.99 * $ramp}] [expr {$ramp / 40.0}]] \
        [uniform [expr {0.99 * $ramp}] [expr {$ramp + 40e-6}] 0.01e-6] \
        [uneven [expr {$ramp + 40e-6}] $end 0.7e-6]]
    set rows {}
    foreach t $times {
        if {$t > $end} {
            break
        }
        set vdd [expr {$t < $ramp ? 1.2 * $t / $ramp : 1.2}]
        set x [expr {$t - $ramp}]
        lassign [apply [list x $body] $x] vref kick
        set split [expr {$x < 0 ? 0.05 : 0.05 * exp(-$x / 2e-6)}]
        lappend rows [list $t $vdd $vref 0.3 [expr {0.3 + $split}] $kick]
    }
    write_table $case $bench {time vdd vref va vb kick} $rows
}
set rise {
    if {$x < 0} {return {0.0 0.8}}
    list [expr {0.6 * (1 - exp(-$x / 3e-6))}] [expr {0.8 * exp(-$x / 2e-6)}]
}
write_ramp ramp_slow ramp1ms 1e-3 $rise
write_ramp ramp_fall ramp1us 1e-6 {
    if {$x < 0} {return {0.0 0.8}}
    list [expr {0.6 * (1 + 0.5 * exp(-$x / 2e-6))}] 0.0
}
write_ramp ramp_drifting ramp1us 1e-6 {list [expr {0.3 + 6000 * $x}] 0.0}
write_ramp ramp_kick ramp1us 1e-6 {
    if {$x < 0} {return {0.0 0.8}}
    list [expr {0.6 * (1 - exp(-$x / 3e-6))}] [expr {$x > 95e-6 ? 0.2 : 0.0}]
}
write_ramp ramp_short ramp1ms 1e-3 $rise 1.005e-3
write_table ramp_flat ramp1us {time vref va vb kick vdd} [lmap t [uniform 0 100e-6 0.5e-6] {
    list $t 0.6 0.3 0.3 0.0 1.2
}]

# The edge is the crossing of 1 mV below the final vdd, 1/1200 of the ramp before its end.
puts "bench ramp1us and ramp1ms"
expect "ramp 1 ms, rise with tau 3 us" ramp1ms ramp_slow \
    [list settle_us [expr {3 * log(100) + 1000.0 / 1200}] 0.005 \
        ramp_end_us [expr {1000 * 1.199 / 1.2}] 0.001]
expect "ramp 1 us, fall with tau 2 us" ramp1us ramp_fall \
    [list settle_us [expr {2 * log(50) + 1.0 / 1200}] 0.005 \
        ramp_end_us [expr {1.199 / 1.2}] 0.001]
expect_idle "ramp never settles" ramp1us ramp_drifting
expect_idle "ramp kick in last 10 us" ramp1us ramp_kick
expect_error "ramp run ends 5 us after the ramp" ramp1ms ramp_short
expect_error "ramp vdd never rises" ramp1us ramp_flat
write_broken ramp1us ramp_fall
expect_broken ramp1us

# Supply dip
proc write_dip {case body {dip 1}} {
    set times [join_grids [uniform 0 130e-6 0.01e-6] [uneven 130e-6 200e-6 0.7e-6]]
    set rows {}
    foreach t $times {
        set us [expr {$t * 1e6}]
        if {$us < 10} {
            set vdd [expr {0.12 * $us}]
        } elseif {!$dip || $us < 80} {
            set vdd 1.2
        } elseif {$us < 81} {
            set vdd [expr {1.2 - 0.7 * ($us - 80)}]
        } elseif {$us < 91} {
            set vdd 0.5
        } elseif {$us < 92} {
            set vdd [expr {0.5 + 0.7 * ($us - 91)}]
        } else {
            set vdd 1.2
        }
        lassign [apply [list us $body] $us] vref split kick
        lappend rows [list $t $vref 0.3 [expr {0.3 + $split}] $kick $vdd]
    }
    write_table $case dip {time vref va vb kick vdd} $rows
}
write_dip dip_recovers {
    if {$us < 81} {return {0.6 0.0 0.0}}
    if {$us < 92} {return {0.0 0.1 0.9}}
    list [expr {0.601 * (1 - exp(-($us - 92) / 4.0))}] [expr {0.1 * exp(-($us - 92) / 2.0)}] 0.0
}
write_dip dip_idle_before {
    if {$us < 80} {return {0.6 0.02 0.0}}
    list 0.6 0.0 0.0
}
write_dip dip_stays_off {
    if {$us < 81} {return {0.6 0.0 0.0}}
    list 0.0 0.1 0.9
}
write_dip dip_none {list 0.6 0.0 0.0} 0

# Edges at 80 + 1/700 us and 92 - 1/700 us
puts "bench dip"
expect "dip, recovery with tau 4 us" dip dip_recovers \
    [list settle_us [expr {4 * log(100) + 1.0 / 700}] 0.005 shift_mv 1.0 0.001 \
        dip_v 0.5 1e-6 dip_us [expr {12 - 2.0 / 700}] 0.001]
expect_idle "dip, not running before the dip" dip dip_idle_before
expect_idle "dip, stays off after the dip" dip dip_stays_off
expect_error "dip, vdd never dips" dip dip_none
write_broken dip dip_recovers
expect_broken dip

# Benches with vref at 5 pF write under their own names and share the measurements
proc copy_renamed {from to bench} {
    set folder [file join $::cases $to]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $::cases $from] *.txt] {
        set name [string map [list $bench heavy_$bench] [file tail $path]]
        file copy $path [file join $folder $name]
    }
}
copy_renamed startup_rise heavy_startup_rise startup
copy_renamed loop_two_pole heavy_loop_two_pole loop
copy_renamed loop_dead heavy_loop_dead loop
copy_renamed testmode_fall_slower heavy_testmode_fall_slower testmode

puts "benches at 5 pF"
expect "heavy_startup rise, tau 3 us" heavy_startup heavy_startup_rise \
    [list settle_us [expr {3 * log(100)}] 0.005]
expect "heavy_loop poles 100 Hz, 1 MHz" heavy_loop heavy_loop_two_pole \
    {unity_khz 99.5085 0.1 pm_deg 84.3749 0.05 dc_gain_db 60.0 0.001}
expect_idle "heavy_loop dead core" heavy_loop heavy_loop_dead
expect "heavy_testmode fall recovers slower" heavy_testmode heavy_testmode_fall_slower \
    [list excursion_mv 6.0 0.001 recovery_us [expr {2 * log(12)}] 0.003 shift_mv 0 1e-5]
expect_error "heavy_startup reads no startup.txt" heavy_startup startup_rise

# Check the command line
puts "command line"
expect_error "unknown bench" sideways vref_ramp
set saved [array get env SIGNOFF_DIR]
unset -nocomplain env(SIGNOFF_DIR)
set status [catch {exec [info nameofexecutable] $script vref 2>@1} output]
report "no folder given" [expr {$status && [string match "Error: *" $output] ? {} :
    {"expected an Error: line"}}] $output
set env(SIGNOFF_DIR) [file join $cases vref_ramp]
set status [catch {exec [info nameofexecutable] $script vref 2>@1} output]
report "folder from SIGNOFF_DIR" [expr {!$status && $output eq "vref_mv = 600" ? {} :
    {"expected vref_mv = 600"}}] $output
array set env $saved

finish
