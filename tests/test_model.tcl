# Model bench tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set inputs [file join $here cases model]
# Generated inputs go to the build folder, which git ignores
set cases [file join $project build test_model]
source [file join $here report.tcl]
source [file join $project benches model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Check named results against expected values
proc expect_values {label body expected} {
    set failed [catch {uplevel 1 $body} result]
    set problems {}
    if {$failed} {
        lappend problems "error: $result"
    } else {
        foreach value $result {target tolerance} $expected {
            if {$target eq ""} {
                continue
            }
            if {![near $value $target $tolerance]} {
                lappend problems "got $value, expected $target within $tolerance"
            }
        }
    }
    report $label $problems
}

# Require an error whose text matches a pattern
proc expect_failure {label body pattern} {
    set code [catch {uplevel 1 $body} result options]
    set problems {}
    if {$code != 1} {
        lappend problems "no error, returned '$result'"
    } elseif {[lindex [dict get $options -errorcode] 0] ne "FIGURE"} {
        lappend problems "error outside the bench's own checks: $result"
    } elseif {![string match $pattern $result]} {
        lappend problems "error '$result' does not match '$pattern'"
    }
    report $label $problems
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file delete -force $cases
file mkdir $cases
puts "writing cases to $cases"

# Temperature polynomial
puts "temperature fit"
proc quadratic {c0 c1 c2 temperatures} {
    lmap t $temperatures {expr {$c0 + $c1 * ($t - 27) + $c2 * ($t - 27) ** 2}}
}
set temperatures {-40 32.5 105}
expect_values "quadratic through three points" {
    fit_polynomial $temperatures [quadratic 0.6 2e-6 -3e-7 $temperatures] 2 27.0
} {0.6 1e-12 2e-6 1e-12 -3e-7 1e-14}
expect_values "rising CTAT line, sign kept" {
    fit_polynomial $temperatures [quadratic 0.57 -1.8e-3 0 $temperatures] 2 27.0
} {0.57 1e-12 -1.8e-3 1e-12 0 1e-14}
expect_values "least squares over five points" {
    fit_polynomial {-40 -4 32.5 68 105} [quadratic 0.5 1e-4 4e-7 {-40 -4 32.5 68 105}] 2 27.0
} {0.5 1e-12 1e-4 1e-12 4e-7 1e-14}
expect_failure "two points for a quadratic" {
    fit_polynomial {-40 105} {0.6 0.6} 2 27.0
} "2 points*"
expect_failure "one temperature three times" {
    fit_polynomial {27 27 27} {0.6 0.6 0.6} 2 27.0
} "*do not fix*"

# Trim step
puts "trim step"
set taps {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps [expr {0.6 * (1 + 0.005 * ($k - 8))}]
}
expect_values "equal steps of 0.5 %" {fit_trim_step $taps 8} {0.005 1e-12}
set falling [lreverse $taps]
expect_values "taps in falling order" {fit_trim_step $falling 8} {-0.005 1e-4}
expect_failure "tap 3 half a step off" {fit_trim_step [lreplace $taps 3 3 [expr {[lindex $taps 3] + 0.0015}]] 8} \
    "tap 3 is*"
expect_failure "untrimmed tap at 0 V" {fit_trim_step [lreplace $taps 8 8 0.0] 8} "*untrimmed tap*"

# Supply transfer with a known zero
puts "supply fit"
proc transfer {gain zero {pole ""}} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 50} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        set re $gain
        set im [expr {$gain * $f / $zero}]
        if {$pole ne ""} {
            # Multiply by 1 / (1 + j f / pole)
            set d [expr {1 + ($f / $pole) ** 2}]
            set x [expr {($re + $im * $f / $pole) / $d}]
            set im [expr {($im - $re * $f / $pole) / $d}]
            set re $x
        }
        lappend frequencies $f
        lappend real $re
        lappend imaginary $im
    }
    list $frequencies $real $imaginary
}
expect_values "gain 7.4e-5, zero at 114 Hz" {
    fit_supply {*}[transfer 7.4e-5 114]
} {7.4e-5 1e-9 114 2.0}
expect_values "negative gain, zero at 2 kHz" {
    fit_supply {*}[transfer -3e-4 2000]
} {-3e-4 1e-8 2000 30}
expect_failure "a pole at 50 Hz before the zero" {
    fit_supply {*}[transfer 1e-4 1e6 50]
} "*pole*"
expect_failure "zero above the sweep" {
    fit_supply {*}[transfer 1e-4 1e6]
} "*within 3 dB*"
lassign [transfer 1e-4 100] frequencies real imaginary
expect_failure "frequencies out of order" {
    fit_supply [lreverse $frequencies] $real $imaginary
} "*not increasing*"

# Start-up of the model's own shape after a 10 us ramp to 1.2 V
puts "start-up fit"
proc startup_waveform {supply delay tau {overshoot 0}} {
    set time {}
    set vref {}
    set vdd {}
    set on [expr {10e-6 * 0.5}]
    for {set k 0} {$k <= 1600} {incr k} {
        set t [expr {$k * 0.05e-6}]
        set v [expr {min($supply, $supply * $t / 10e-6)}]
        set x [expr {$t - $on - $delay}]
        set y [expr {$x > 0 ? 0.6 * (1 - exp(-$x / $tau)) : 0.0}]
        if {$overshoot && $x > 0} {
            set y [expr {$y + 0.6 * $overshoot * sin($x / $tau) * exp(-$x / $tau)}]
        }
        lappend time $t
        lappend vdd $v
        lappend vref $y
    }
    list $time $vref $vdd
}
lassign [startup_waveform 1.2 4e-6 3e-6] time vref vdd
expect_values "delay 4 us, time constant 3 us" {
    lrange [fit_startup $time $vref $vdd 1.2] 0 2
} {0.6 1e-9 4e-6 0.05e-6 3e-6 0.03e-6}
lassign [startup_waveform 1.08 8e-6 1.5e-6] time vref vdd
expect_values "delay 8 us, time constant 1.5 us, 1.08 V" {
    fit_startup $time $vref $vdd 1.08
} [list 0.54 1e-9 8e-6 0.05e-6 1.5e-6 0.03e-6 [expr {5e-6 + 8e-6 + 1.5e-6 * log(100)}] 0.05e-6]
lassign [startup_waveform 1.2 1e-6 3e-6] time vref vdd
expect_failure "settling still open at the end" {
    fit_startup [lrange $time 0 400] [lrange $vref 0 400] [lrange $vdd 0 400] 1.2
} "*ends outside*"
expect_failure "supply never reaches half" {
    fit_startup $time $vref [lmap v $vdd {expr {$v * 0.4}}] 1.2
} "*never rises*"

# Worst error and drift
puts "comparison"
expect_values "worst error second, model low" {worst_error {0.600 0.601} {0.6002 0.6015}} {5e-4 1e-12}
expect_values "worst error first, model high" {worst_error {0.6009 0.601} {0.6 0.6008}} {9e-4 1e-12}
expect_failure "no points to compare" {worst_error {} {}} "*0 model values*"
expect_failure "unequal counts" {worst_error {0.6 0.6} {0.6}} "*2 model values against 1*"
expect_values "box drift of a rising line" {
    box_drift {-40 32.5 105} {0.599 0.6 0.601}
} [list [expr {0.002 / 0.6 / 145 * 1e6}] 1e-9]
expect_values "box drift of a bow, cold end first" {
    box_drift {-40 105 32.5} {0.5995 0.5992 0.6}
} [list [expr {0.0008 / 0.5996 / 145 * 1e6}] 1e-9]

# ngspice outputs
puts "ngspice outputs"
proc point_text {celsius vref {kick 1e-5} {split 2e-5}} {
    set text "temp = $celsius\nvref = $vref\nva = 0.57\nvb = [expr {0.57 + $split}]\nvq2 = 0.51\nkick = $kick\n"
    for {set k 0} {$k < 16} {incr k} {
        append text "tap$k = [expr {$vref * (1 + 0.005 * ($k - 8))}]\n"
    }
    return $text
}

proc supply_text {rows} {
    set text " frequency hr hi\n"
    lassign [transfer 7.4e-5 114] frequencies real imaginary
    foreach f [lrange $frequencies 0 [expr {$rows - 1}]] re $real im $imaginary {
        if {$f eq ""} {
            break
        }
        append text [format "% .10e % .10e % .10e\n" $f $re $im]
    }
    return $text
}

proc startup_text {{last 1600} {kick 0.0}} {
    lassign [startup_waveform 1.2 4e-6 3e-6] time vref vdd
    set text " time vref vdd va vb kick\n"
    foreach t [lrange $time 0 $last] v [lrange $vref 0 $last] s [lrange $vdd 0 $last] {
        append text [format "% .10e % .10e % .10e 0.57 0.5701 %g\n" $t $v $s $kick]
    }
    return $text
}

proc write_transistors {case} {
    set folder [file join $::cases $case]
    foreach celsius {-40 32.5 105 -4 68} {
        set vref [expr {0.6 + 2e-6 * ($celsius - 27) - 3e-7 * ($celsius - 27) ** 2}]
        write_text [file join $folder point_[point_name $celsius] point.txt] [point_text $celsius $vref]
    }
    write_text [file join $folder point_32p5 supply.txt] [supply_text 51]
    write_text [file join $folder startup startup.txt] [startup_text]
    return $folder
}

set folder [write_transistors good]
expect_values "five points, supply and start-up read" {
    lassign [read_transistors $folder] points supply startup
    list [dict get $points -4 vref] [llength [dict get $supply frequency]] \
        [llength [dict get $startup time]]
} [list [expr {0.6 - 2e-6 * 31 - 3e-7 * 31 ** 2}] 1e-12 51 0 1601 0]

set folder [write_transistors missing_point]
file delete [file join $folder point_68 point.txt]
expect_failure "missing point at 68 C" {read_transistors $folder} "no state file*"

set folder [write_transistors short_point]
write_text [file join $folder point_m40 point.txt] "temp = -40\nvref = 0.6\nva = 0.57\n"
expect_failure "point file cut short" {read_transistors $folder} "*no value for vb"

set folder [write_transistors garbled_point]
write_text [file join $folder point_105 point.txt] [string map {"vref = 0.6\n" "vref = 0.6x\n"} [point_text 105 0.6]]
expect_failure "garbled vref" {read_transistors $folder} "*is not a number"

set folder [write_transistors wrong_temperature]
write_text [file join $folder point_m4 point.txt] [point_text 4 0.6]
expect_failure "point run at the wrong temperature" {read_transistors $folder} "*expected -4 C"

set folder [write_transistors kick_on]
write_text [file join $folder point_105 point.txt] [point_text 105 0.6 0.5]
expect_failure "kick on at 105 C" {read_transistors $folder} "*kick up to 0.5 V*"

set folder [write_transistors split]
write_text [file join $folder point_32p5 point.txt] [point_text 32.5 0.6 1e-5 0.02]
expect_failure "va and vb 20 mV apart" {read_transistors $folder} "*|vb - va| up to 20 mV*"

set folder [write_transistors short_supply]
write_text [file join $folder point_32p5 supply.txt] [supply_text 4]
expect_failure "ac run of four points" {read_transistors $folder} "*4 points, needs at least 10"

set folder [write_transistors garbled_supply]
write_text [file join $folder point_32p5 supply.txt] [string map {"e-05 " "e-05x "} [supply_text 51]]
expect_failure "garbled ac line" {read_transistors $folder} "*is not a number"

set folder [write_transistors short_startup]
write_text [file join $folder startup startup.txt] [startup_text 50]
expect_failure "start-up of 50 points" {read_transistors $folder} "*51 points, needs at least 100"

set folder [write_transistors startup_kick]
write_text [file join $folder startup startup.txt] [startup_text 1600 0.4]
expect_failure "kick on at the end of the start-up" {read_transistors $folder} "*kick up to 0.4 V*"

set folder [write_transistors missing_startup]
file delete [file join $folder startup startup.txt]
expect_failure "missing start-up" {read_transistors $folder} "no data file*"

# Whole fit from the generated runs
set folder [write_transistors fit]
lassign [read_transistors $folder] points supply startup
expect_values "fit from the generated runs" {
    lassign [fit_model $points $supply $startup 1.2] values settle
    lmap name {vref_v vref_tc1 vref_tc2 trim_step supply_gain startup_delay_s startup_tau_s} {
        dict get $values $name
    }
} {0.6 1e-12 2e-6 1e-12 -3e-7 1e-14 0.005 1e-12 7.4e-5 1e-9 4e-6 0.05e-6 3e-6 0.03e-6}

# Parameter files
puts "parameter files"
set good [file join $inputs typical.params]
expect_values "hand-written file read" {
    set values [read_parameters $good]
    list [dict get $values vref_tc2] [dict get $values startup_tau_s] [dict size $values]
} {-3e-7 1e-20 3e-6 1e-20 19 0}
set path [file join $cases written.params]
expect_values "written file read back" {
    write_parameters $path [read_parameters $good] {"test header"}
    dict get [read_parameters $path] supply_zero_hz
} {100 1e-9}
set channel [open $good r]
set lines [split [read -nonewline $channel] \n]
close $channel
foreach {label edit pattern} {
    "missing trim_step" {lsearch -all -inline -not -glob $lines trim_step*} "*no value for trim_step"
    "garbled vref_v" {lmap line $lines {regsub {^vref_v\s+0.6} $line "vref_v 0.6x"}} "*is not a number"
    "vref_v without a value" {lmap line $lines {regsub {^vref_v\s+0.6} $line "vref_v"}} "*expected 'name value'"
    "unknown parameter" {concat $lines {"vref_volts 0.6"}} "*unknown parameter vref_volts"
} {
    set path [file join $cases [string map {" " _} $label].params]
    write_text $path [join [eval $edit] \n]
    expect_failure $label {read_parameters $path} $pattern
}
expect_failure "missing parameter file" {read_parameters [file join $cases none.params]} "no parameter file*"
expect_failure "parameter left out on writing" {
    write_parameters [file join $cases partial.params] {supply_v 1.2} {}
} "no value for parameter vref_v"

# Model run lines
expect_failure "model run with no drift lines" {
    read_model_run {"startup 0 0 0" "startup 1e-7 0 0.012" "sweep -40 0.6" "sweep 105 0.6"}
} "*0 drift lines"
expect_failure "garbled model line" {
    read_model_run {"startup 0 0 0" "startup 1e-7 x 0.012"}
} "*is not a number"

# Figures from a model run
proc model_lines {{hot 105}} {
    set lines {}
    for {set k 0} {$k <= 800} {incr k} {
        set t [expr {$k * 100e-9}]
        set v [expr {$t > 20e-6 ? 0.6 : 0.6 * $t / 20e-6}]
        lappend lines "startup $t $v 1.2"
    }
    for {set celsius -40} {$celsius <= $hot} {incr celsius} {
        set v [expr {0.6 + 1e-5 * ($celsius - 27)}]
        lappend lines "sweep $celsius $v"
        lappend lines "drift $celsius $v"
    }
    return $lines
}
set transistor_points [dict create -4 {vref 0.59968} 68 {vref 0.60011}]
expect_values "model 0.3 mV above at 68 C, 0.01 mV at -4 C" {
    dict values [model_figures [read_model_run [model_lines]] $transistor_points]
} [list 0.3 1e-9 [expr {1.45e-3 / 0.600055 / 145 * 1e6}] 1e-9 19.8 0.01]
expect_values "model 0.2 mV below at -4 C, 0.1 mV at 68 C" {
    dict values [model_figures [read_model_run [model_lines]] [dict create -4 {vref 0.59989} 68 {vref 0.60031}]]
} {0.2 1e-9}
expect_failure "model sweep without -4 C" {
    model_figures [read_model_run [lsearch -all -inline -not -glob [model_lines] "sweep -4 *"]] \
        $transistor_points
} "*no point at -4 C"
expect_failure "model drift sweep short of 105 C" {
    model_figures [read_model_run [model_lines 100]] $transistor_points
} "*does not reach*"

# The model in Icarus
puts "model in Icarus"
set binary [file join $cases model_check.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $project model trema_analog.sv] \
        [file join $inputs model_check.sv]} message]} {
    report "model and check compile" [list "iverilog: $message"]
} else {
    report "model and check compile" {}
}

proc run_check {parameter_path} {
    set arguments [list vvp -n $::binary]
    if {$parameter_path ne ""} {
        lappend arguments +trema_params=$parameter_path
    }
    set status [catch {exec {*}$arguments 2>@1} output]
    list $status $output
}

lassign [run_check $good] status output
set seen {}
foreach line [split $output \n] {
    if {[regexp {^(\S+) vref (\S+) pad (\S+) pad_z (\S+) vbe1 (\S+) vb (\S+) vbe2 (\S+)$} $line \
            -> label vref pad pad_z vbe1 vb vbe2]} {
        dict set seen $label [list $vref $pad $pad_z $vbe1 $vb $vbe2]
    }
}
proc expect_line {label key expected} {
    set problems {}
    if {![dict exists $::seen $key]} {
        lappend problems "no line $key"
    } else {
        foreach value [dict get $::seen $key] {target tolerance} $expected {
            if {$target ne "" && ![near $value $target $tolerance]} {
                lappend problems "got $value, expected $target within $tolerance"
            }
        }
    }
    report $label $problems $::output
}
if {$status} {
    report "model runs on the hand-written file" [list "vvp failed"] $output
}
# 5.1 us after vdd passed 0.6 V, 1.1 us past the delay
expect_line "model still rising 10 us into the ramp" before \
    [list [expr {0.6 * (1 - exp(-1.1 / 3))}] 2e-3 0.0 0 1 0]
expect_line "model settled, test mode off" typical {0.6 1e-9 0.0 0 1 0 0.57 1e-9 0.571 1e-9 0.51 1e-9}
expect_line "model at 105 C" hot [list [expr {0.6 + 2e-6 * 78 - 3e-7 * 78 ** 2}] 1e-9]
expect_line "model at code 0" code0 {0.576 1e-9}
expect_line "model at 1.32 V" high {0.600012 1e-9}
# 1.26 V and the zero's share, 1e-4 * 1200 V/s / (2 pi 100 Hz)
expect_line "model on a supply ramp" ramp \
    [list [expr {0.6 + 1e-4 * 0.06 + 1e-4 * 1200 / (2 * acos(-1) * 100)}] 1e-7]
expect_line "pad reads vref" sel0 {0.6 1e-9 0.6 1e-9 0 0}
expect_line "pad reads VBE1" sel1 {0.6 1e-9 0.57 1e-9 0 0}
expect_line "pad reads vb" sel2 {0.6 1e-9 0.571 1e-9 0 0}
expect_line "pad reads VBE2" sel3 {0.6 1e-9 0.51 1e-9 0 0}

foreach {label edit pattern} {
    "model stops on a missing parameter" {lsearch -all -inline -not -glob $lines startup_tau_s*} "*gives no startup_tau_s*"
    "model stops on a garbled value" {lmap line $lines {regsub {^trim_step\s+0.005} $line "trim_step 0.005x"}} "*is not 'name value'*"
    "model stops on a repeated name" {concat $lines {"vref_v 0.7"}} "*vref_v given twice*"
} {
    set path [file join $cases [string map {" " _} $label].params]
    write_text $path [join [eval $edit] \n]
    lassign [run_check $path] status output
    set problems {}
    if {!$status} {
        lappend problems "vvp exited with 0"
    }
    if {![string match $pattern $output]} {
        lappend problems "no message matching '$pattern'"
    }
    report $label $problems $output
}
foreach {label path pattern} [list \
        "model stops without a parameter file" [file join $cases none.params] "*cannot open*" \
        "model stops without +trema_params" "" "*no +trema_params*"] {
    lassign [run_check $path] status output
    set problems {}
    if {!$status} {
        lappend problems "vvp exited with 0"
    }
    if {![string match $pattern $output]} {
        lappend problems "no message matching '$pattern'"
    }
    report $label $problems $output
}

finish
