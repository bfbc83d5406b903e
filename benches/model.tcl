# TREMA model bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]

set fit_temperatures {-40 32.5 105}
set check_temperatures {-4 68}
set cold -40
set hot 105
set drift_supply 1.08
set sweep_step 0.5
set untrimmed_code 8
set tap_count 16
set parameter_names {
    supply_v
    vref_v vref_tc1 vref_tc2
    vbe1_v vbe1_tc1 vbe1_tc2
    vb_v vb_tc1 vb_tc2
    vbe2_v vbe2_tc1 vbe2_tc2
    trim_step
    supply_gain supply_zero_hz
    startup_vdd_v startup_delay_s startup_tau_s
}

proc progress {message} {
    puts stderr "model: $message"
}

# Time at which a waveform enters a band around its final value for good
proc settle_time {scale values center half} {
    lassign [last_exit $scale $values $center $half -Inf [lindex $scale end]] settle settled
    if {!$settled} {
        idle [format "the waveform ends outside %.3g of its final %.6g" $half $center]
    }
    if {$settle eq ""} {
        return [lindex $scale 0]
    }
    return $settle
}

# Worst magnitude of model minus transistors
proc worst_error {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        fail "[llength $model] model values against [llength $transistors] transistor values"
    }
    set worst 0.0
    foreach a $model b $transistors {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Fit a least-squares polynomial in (x - center), constant term first
proc fit_polynomial {xs ys order center} {
    set size [expr {$order + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        fail "[llength $xs] points for a polynomial of order $order"
    }

    # Build the normal equations
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + ($x - $center) ** ($row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * ($x - $center) ** $row}]
        }
        lappend vector $sum
    }

    # Solve by elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0} {
            fail "the points do not fix a polynomial of order $order"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set swap [lindex $vector $pivot]
        lset vector $pivot [lindex $vector $best]
        lset vector $best $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $pivot]}]
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $coefficients $column]}]
        }
        lset coefficients $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Fit the share of VREF a trim step from the tap voltages
# The taps carry no DC current, so each tap reads the code's VREF.
proc fit_trim_step {taps center} {
    set count [llength $taps]
    if {$count < 2 || $center < 0 || $center >= $count} {
        fail "$count taps, untrimmed tap $center"
    }
    set reference [lindex $taps $center]
    if {$reference <= 0} {
        fail "the untrimmed tap reads $reference V"
    }
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach tap $taps {
        set offset [expr {$index - $center}]
        set numerator [expr {$numerator + $offset * ($tap / $reference - 1.0)}]
        set denominator [expr {$denominator + $offset ** 2}]
        incr index
    }
    set step [expr {$numerator / $denominator}]

    # Require equal steps, which is all that the model holds
    set index 0
    foreach tap $taps {
        set residual [expr {$tap / $reference - 1.0 - $step * ($index - $center)}]
        if {abs($residual) > 0.1 * abs($step)} {
            fail [format "tap %d is %.3g steps off a straight line" $index [expr {$residual / $step}]]
        }
        incr index
    }
    return $step
}

# Fit the supply transfer's DC gain and zero
proc fit_supply {frequencies real imaginary} {
    check_rising $frequencies frequency
    if {[lindex $frequencies 0] <= 0} {
        fail "frequency [lindex $frequencies 0] is not positive"
    }
    set gain [lindex $real 0]
    set magnitude [expr {hypot($gain, [lindex $imaginary 0])}]
    if {$magnitude == 0} {
        fail "the supply transfer is zero at [lindex $frequencies 0] Hz"
    }
    if {abs([lindex $imaginary 0]) > 0.1 * abs($gain)} {
        fail [format "the supply transfer at %.6g Hz is not yet flat" [lindex $frequencies 0]]
    }

    # Find where the magnitude leaves 3 dB from its low-frequency value
    set previous_log ""
    foreach f $frequencies re $real im $imaginary {
        set ratio [expr {hypot($re, $im) / $magnitude}]
        set log_ratio [expr {log($ratio)}]
        if {$ratio < sqrt(0.5)} {
            fail [format "the supply transfer falls by 3 dB at %.6g Hz, a pole, where the model has a zero" $f]
        }
        if {$ratio >= sqrt(2.0)} {
            set target [expr {log(sqrt(2.0))}]
            set x1 [expr {log($f)}]
            set zero [expr {exp($previous_x + ($x1 - $previous_x) * ($target - $previous_log)
                / ($log_ratio - $previous_log))}]
            return [list $gain $zero]
        }
        set previous_log $log_ratio
        set previous_x [expr {log($f)}]
    }
    fail [format "the supply transfer stays within 3 dB up to %.6g Hz" [lindex $frequencies end]]
}

# Fit the start-up level, delay and time constant
# The model's envelope 1 - exp(-(t - delay) / tau) is placed through the first
# crossing of half the final value and the entry into the 1 % band.
proc fit_startup {time vref vdd supply} {
    check_rising $time time
    set end [lindex $time end]
    set final [window_mean $time $vref [expr {$end - 10e-6}] $end]
    if {$final <= 0} {
        idle [format "vref ends at %.6g V" $final]
    }
    set level [expr {$supply / 2.0}]
    set on [crossing $time $vdd $level up]
    if {$on eq ""} {
        fail [format "vdd never rises through %.6g V" $level]
    }
    set half [crossing $time $vref [expr {$final / 2.0}] up $on]
    if {$half eq ""} {
        idle "vref never rises through half its final value"
    }
    set settle [settle_time $time $vref $final [expr {0.01 * $final}]]
    set tau [expr {($settle - $half) / log(50.0)}]
    set delay [expr {$half - $on - $tau * log(2.0)}]
    if {$tau <= 0 || $delay < 0} {
        fail [format "start-up gives delay %.3g us and time constant %.3g us" \
            [expr {$delay * 1e6}] [expr {$tau * 1e6}]]
    }
    list $level $delay $tau $settle
}

# Write and read parameter files
proc write_parameters {path values comments} {
    set channel [open $path w]
    foreach line $comments {
        puts $channel "# $line"
    }
    foreach name $::parameter_names {
        if {![dict exists $values $name]} {
            close $channel
            fail "no value for parameter $name"
        }
        puts $channel [format "%-16s %.9g" $name [dict get $values $name]]
    }
    close $channel
}

proc read_parameters {path} {
    set values {}
    set line_number 0
    foreach line [read_lines $path parameter] {
        incr line_number
        set line [regsub {#.*} $line ""]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2} {
            fail "$path line $line_number: expected 'name value'"
        }
        lassign $words name text
        if {$name ni $::parameter_names} {
            fail "$path line $line_number: unknown parameter $name"
        }
        dict set values $name [parse_number $text "$path line $line_number"]
    }
    foreach name $::parameter_names {
        if {![dict exists $values $name]} {
            fail "$path: no value for $name"
        }
    }
    return $values
}

# Read the model bench's lines from Icarus
proc read_model_run {lines} {
    set run [dict create startup {} sweep {} drift {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        switch -- $kind {
            startup {
                if {[llength $fields] != 4} {
                    fail "model run: '$line' is not 'startup t vref vdd'"
                }
                dict lappend run startup [lmap text [lrange $fields 1 end] {parse_number $text "model run"}]
            }
            sweep -
            drift {
                if {[llength $fields] != 3} {
                    fail "model run: '$line' is not '$kind temp vref'"
                }
                dict lappend run $kind [lmap text [lrange $fields 1 end] {parse_number $text "model run"}]
            }
        }
    }
    foreach kind {startup sweep drift} {
        if {[llength [dict get $run $kind]] < 2} {
            fail "model run: [llength [dict get $run $kind]] $kind lines"
        }
    }
    return $run
}

# Decks
proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# The macro's subcircuit without its includes, which name the schematic netlists
proc macro_text {} {
    set lines {}
    foreach line [read_lines [file join $::root spice trema_analog.sp] netlist] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    join $lines \n
}

proc deck_head {title supply_source} {
    set pdk [environment PDK_ROOT]
    return "* model: $title
.include [environment SIGNOFF_HEADER]
.include [environment SIGNOFF_NETLIST]
.include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include [file join $::root benches board.inc]
[macro_text]

$supply_source
.include [file join $::root benches macro.inc]

* test mode off
Vtest test_level 0 0
Vsel0 sel0_level 0 0
Vsel1 sel1_level 0 0

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load
"
}

# Write the deck of one temperature point
# Each point is its own operating point from the circuit's start-up, as in the
# drift bench. The ac run, where asked, follows at the same temperature.
proc point_deck {celsius step stop with_ac} {
    set source [expr {$with_ac ? "Vsupply supply 0 dc {vdd} ac 1" : "Vsupply supply 0 {vdd}"}]
    set taps [tap_names]
    set text [deck_head "operating point at $celsius C" $source]
    append text "
.option klu
.nodeset v(xdut.vg)={vdd-0.64} v(xdut.nd1)={vdd-0.45} v(xdut.nd2)={vdd-0.45} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6
+ v(xdut.ibias)=0.43 v(xdut.nbias)=0.43 v(xdut.muxout)=0 v(pad)=0

.control
optran 1 0 0 $step $stop 20u
save vref vdd xdut.va xdut.vb xdut.vq2 xdut.xstartup.kick [lmap tap $taps {string cat xdut. $tap}]
option temp=$celsius
op
let temp = $celsius
let va = v(xdut.va)
let vb = v(xdut.vb)
let vq2 = v(xdut.vq2)
let kick = v(xdut.xstartup.kick)
"
    foreach tap $taps {
        append text "let $tap = v(xdut.$tap)\n"
    }
    append text "print temp vref va vb vq2 kick $taps > point.txt\n"
    if {$with_ac} {
        append text "
ac dec 10 1 100k
let transfer = v(vref) / v(vdd)
let hr = real(transfer)
let hi = imag(transfer)
set wr_singlescale
set wr_vecnames
wrdata supply.txt hr hi
"
    }
    append text ".endc\n.end\n"
}

proc startup_deck {} {
    set text [deck_head "start-up after a 10 us supply ramp" "Vsupply supply 0 PWL(0 0 10u {vdd})"]
    append text "
.control
save vref vdd xdut.va xdut.vb xdut.xstartup.kick
tran 0.05u 80u
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vref vdd va vb kick
.endc
.end
"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run ngspice on the deck of each folder, all at once, one thread a run
# Returns the folders whose run failed or did not write all of its outputs.
proc simulate {runs} {
    set channels {}
    foreach {folder outputs} $runs {
        foreach output $outputs {
            file delete [file join $folder $output]
        }
        lappend channels [open |[list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} \
            sh $folder] r]
    }
    set failed {}
    foreach channel $channels {folder outputs} $runs {
        set status [catch {read $channel; close $channel}]
        foreach output $outputs {
            if {![file isfile [file join $folder $output]]} {
                set status 1
            }
        }
        if {$status} {
            lappend failed $folder
        }
    }
    return $failed
}

proc tap_names {} {
    set names {}
    for {set index 0} {$index < $::tap_count} {incr index} {
        lappend names tap$index
    }
    return $names
}

proc point_name {celsius} {
    string map {- m . p} $celsius
}

# Transistor runs at the corner: every operating point and the start-up at once
# Each point's transient op goes in steps of 20 ns up to 100 us. Where the extracted HBTs'
# self-heating stops that transient (at once, at the fast corner), the point is run again in
# steps of 10 ns, as in the drift bench, up to 60 us. The circuit settles within about 15 us of
# the end of its supply ramp, so 60 us leaves room after optran's 20 us ramp.
proc run_transistors {folder} {
    set runs {}
    set temperatures [dict create]
    set with_ac 1
    foreach celsius [concat [lindex $::fit_temperatures 1] [lreplace $::fit_temperatures 1 1] \
            $::check_temperatures] {
        set point_folder [file join $folder point_[point_name $celsius]]
        file mkdir $point_folder
        set outputs [expr {$with_ac ? {point.txt supply.txt} : {point.txt}}]
        dict set temperatures $point_folder [list $celsius $with_ac $outputs]
        write_file [file join $point_folder run.sp] [point_deck $celsius 20n 100u $with_ac]
        lappend runs $point_folder $outputs
        set with_ac 0
    }
    set startup_folder [file join $folder startup]
    file mkdir $startup_folder
    write_file [file join $startup_folder run.sp] [startup_deck]
    lappend runs $startup_folder startup.txt

    progress "[dict size $temperatures] operating points (optran in steps of 20 ns up to 100 us)\
        and the start-up transient, each in its own ngspice run"
    set failed [simulate $runs]
    if {[lsearch -exact $failed $startup_folder] >= 0} {
        fail "the start-up transient failed (see [file join $startup_folder run.log])"
    }
    if {[llength $failed] == 0} {
        return
    }

    # Run the failed points again in finer steps
    set retries {}
    foreach point_folder $failed {
        lassign [dict get $temperatures $point_folder] celsius with_ac outputs
        file rename -force [file join $point_folder run.log] [file join $point_folder run_20n.log]
        progress "operating point at $celsius C failed at 20 ns steps\
            (see [file join $point_folder run_20n.log]), again in steps of 10 ns up to 60 us"
        write_file [file join $point_folder run.sp] [point_deck $celsius 10n 60u $with_ac]
        lappend retries $point_folder $outputs
    }
    foreach point_folder [simulate $retries] {
        lassign [dict get $temperatures $point_folder] celsius
        fail "ngspice found no operating point at $celsius C\
            (see [file join $point_folder run.log])"
    }
}

# Read one operating point and judge its working state
proc read_point {folder celsius} {
    set path [file join $folder point.txt]
    set state [read_state $path [concat {temp vref va vb vq2 kick} [tap_names]]]
    if {abs([dict get $state temp] - $celsius) > 1e-9} {
        fail "$path holds [dict get $state temp] C, expected $celsius C"
    }
    set reason [working_judgement [expr {abs([dict get $state vb] - [dict get $state va])}] \
        [dict get $state kick] "at $celsius C"]
    if {$reason ne ""} {
        idle $reason
    }
    return $state
}

# Gather the transistor results and judge the working state
proc read_transistors {folder} {
    set points {}
    foreach celsius [concat $::fit_temperatures $::check_temperatures] {
        dict set points $celsius [read_point [file join $folder point_[point_name $celsius]] $celsius]
    }

    set supply_path [file join $folder point_[point_name [lindex $::fit_temperatures 1]] supply.txt]
    set supply [read_columns $supply_path {frequency hr hi} 10]

    set startup_path [file join $folder startup startup.txt]
    set startup [read_columns $startup_path {time vref vdd va vb kick} 100]
    set time [dict get $startup time]
    check_rising $time time
    set end [lindex $time end]
    set split 0.0
    set kick -Inf
    foreach t $time va [dict get $startup va] vb [dict get $startup vb] k [dict get $startup kick] {
        if {$t >= $end - 10e-6} {
            set split [expr {max($split, abs($vb - $va))}]
            set kick [expr {max($kick, $k)}]
        }
    }
    set reason [working_judgement $split $kick "in the last 10 us of the start-up"]
    if {$reason ne ""} {
        idle $reason
    }
    list $points $supply $startup
}

# Fit every parameter of the model
proc fit_model {points supply startup supply_v} {
    set values [dict create supply_v $supply_v]
    set temperatures $::fit_temperatures
    foreach {prefix node} {vref vref vbe1 va vb vb vbe2 vq2} {
        set ys [lmap celsius $temperatures {dict get $points $celsius $node}]
        lassign [fit_polynomial $temperatures $ys 2 27.0] c0 c1 c2
        dict set values ${prefix}_v $c0
        dict set values ${prefix}_tc1 $c1
        dict set values ${prefix}_tc2 $c2
    }

    set middle [dict get $points [lindex $::fit_temperatures 1]]
    set taps [lmap tap [tap_names] {dict get $middle $tap}]
    dict set values trim_step [fit_trim_step $taps $::untrimmed_code]

    lassign [fit_supply [dict get $supply frequency] [dict get $supply hr] [dict get $supply hi]] \
        gain zero
    dict set values supply_gain $gain
    dict set values supply_zero_hz $zero

    lassign [fit_startup [dict get $startup time] [dict get $startup vref] \
        [dict get $startup vdd] $supply_v] level delay tau settle
    dict set values startup_vdd_v $level
    dict set values startup_delay_s $delay
    dict set values startup_tau_s $tau
    list $values $settle
}

# Run the model in Icarus
proc run_model {folder parameter_path supply start_temp} {
    set binary [file join $folder model_tb.vvp]
    file delete $binary
    progress "model in Icarus"
    if {[catch {exec iverilog -g2012 -o $binary \
            [file join $::root model trema_analog.sv] [file join $::root benches model_tb.sv]} message]} {
        fail "iverilog: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $binary +trema_params=$parameter_path +supply=$supply \
            +drift_supply=$::drift_supply +start_temp=$start_temp +cold=$::cold +hot=$::hot \
            +temp_step=$::sweep_step} output]} {
        fail "vvp: [lindex [split $output \n] 0]"
    }
    write_file [file join $folder model_run.txt] $output
    read_model_run [split $output \n]
}

# Compare the model with the transistors
proc model_figures {run points} {
    set sweep [dict get $run sweep]
    set model {}
    set transistors {}
    foreach celsius $::check_temperatures {
        set found ""
        foreach row $sweep {
            if {abs([lindex $row 0] - $celsius) < 1e-6} {
                set found [lindex $row 1]
            }
        }
        if {$found eq ""} {
            fail "the model sweep has no point at $celsius C"
        }
        lappend model $found
        lappend transistors [dict get $points $celsius vref]
    }
    set error [worst_error $model $transistors]

    set drift [dict get $run drift]
    set temperatures [lmap row $drift {lindex $row 0}]
    if {[tcl::mathfunc::min {*}$temperatures] > $::cold || [tcl::mathfunc::max {*}$temperatures] < $::hot} {
        fail "the model's drift sweep does not reach $::cold and $::hot C"
    }
    set drift_ppm [box_drift [lmap row $drift {lindex $row 0}] [lmap row $drift {lindex $row 1}]]

    set startup [dict get $run startup]
    set time [lmap row $startup {lindex $row 0}]
    set vref [lmap row $startup {lindex $row 1}]
    set end [lindex $time end]
    set final [window_mean $time $vref [expr {$end - 10e-6}] $end]
    set settle [settle_time $time $vref $final [expr {0.01 * $final}]]

    list error_mv [expr {$error * 1e3}] drift_ppm $drift_ppm startup_us [expr {$settle * 1e6}]
}

proc main {} {
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set supply [parse_number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    set start_temp [parse_number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set process [environment SIGNOFF_PROCESS]

    run_transistors $folder
    lassign [read_transistors $folder] points supply_data startup
    lassign [fit_model $points $supply_data $startup $supply] values settle

    set parameter_path [file join $folder trema_$corner.params]
    write_parameters $parameter_path $values [list \
        "trema_analog model parameters, corner $corner ($process, $supply V)" \
        "Written by benches/model.tcl (make model-params) from ngspice runs of the" \
        "transistors with trema_core extracted from its layout, at -40, 32.5 and 105 C," \
        "one .ac run of vdd to vref at 32.5 C and one start-up after a 10 us ramp at $start_temp C."]
    progress "parameters written to $parameter_path"

    set run [run_model $folder $parameter_path $supply $start_temp]
    set figures [model_figures $run $points]
    lappend figures startup_transistors_us [expr {$settle * 1e6}]
    return $figures
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    print_figures main
}
