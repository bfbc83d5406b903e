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

# Supply transfer through a resonant pair
puts "supply fit"
proc transfer {gain high resonance quality peak {count 71}} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {10 ** ($k / 10.0)}]
        set u [expr {$f / $resonance}]
        # L = 1 / (1 - u^2 + j u / Q), B = j u L
        set dr [expr {1.0 - $u * $u}]
        set di [expr {$u / $quality}]
        set dd [expr {$dr * $dr + $di * $di}]
        set lr [expr {$dr / $dd}]
        set li [expr {-$di / $dd}]
        lappend frequencies $f
        lappend real [expr {$gain * $lr + $high * (1.0 - $lr) - $peak * $u * $li}]
        lappend imaginary [expr {$gain * $li - $high * $li + $peak * $u * $lr}]
    }
    list $frequencies $real $imaginary
}
expect_values "gain 1e-4, resonance 70 kHz, Q 1.1, high 0.016, peak 0.031" {
    lrange [fit_supply {*}[transfer 1e-4 0.016 70e3 1.1 0.031]] 0 4
} {1e-4 1e-7 0.016 1.6e-4 70e3 700 1.1 0.011 0.031 3e-4}
expect_values "negative gain, resonance 1 MHz, Q 0.5, high -0.01, peak 0.005" {
    lrange [fit_supply {*}[transfer -3e-4 -0.01 1e6 0.5 0.005]] 0 4
} {-3e-4 1e-7 -0.01 1e-4 1e6 1e4 0.5 0.005 0.005 5e-5}
lassign [transfer 1e-4 0.01 1e4 1 0.01] frequencies real imaginary
expect_failure "frequencies out of order" {
    fit_supply [lreverse $frequencies] $real $imaginary
} "*not increasing*"
expect_failure "a transfer of zero" {
    fit_supply $frequencies [lreplace $real 5 5 0.0] [lreplace $imaginary 5 5 0.0]
} "*is zero at*"
expect_failure "not flat at the first frequency" {
    fit_supply {*}[transfer 1e-4 0.01 1.0 1 0.01]
} "*not yet flat*"
expect_failure "nine frequencies" {
    fit_supply {*}[transfer 1e-4 0.01 1e4 1 0.01 9]
} "9 frequencies*"

# Start-up of the model's own shape after a 10 us ramp
puts "start-up fit"
proc startup_waveform {supply delay tau level} {
    set time {}
    set vref {}
    set vdd {}
    set on [expr {10e-6 * $level / $supply}]
    for {set k 0} {$k <= 1600} {incr k} {
        set t [expr {$k * 0.05e-6}]
        set v [expr {min($supply, $supply * $t / 10e-6)}]
        set x [expr {$t - $on - $delay}]
        lappend time $t
        lappend vdd $v
        lappend vref [expr {$x > 0 ? 0.6 * (1 - exp(-$x / $tau)) : 0.0}]
    }
    list $time $vref $vdd
}
lassign [startup_waveform 1.2 4e-6 3e-6 0.9] time vref vdd
expect_values "delay 4 us, time constant 3 us from 0.9 V" {
    fit_startup $time $vref $vdd 0.9
} [list 4e-6 0.05e-6 3e-6 0.03e-6 [expr {7.5e-6 + 4e-6 + 3e-6 * log(100)}] 0.05e-6]
lassign [startup_waveform 1.08 8e-6 1.5e-6 0.8] time vref vdd
expect_values "delay 8 us, time constant 1.5 us from 0.8 V" {
    lrange [fit_startup $time $vref $vdd 0.8] 0 1
} {8e-6 0.05e-6 1.5e-6 0.03e-6}
lassign [startup_waveform 1.2 1e-6 3e-6 0.9] time vref vdd
expect_failure "settling still open at the end" {
    fit_startup [lrange $time 0 400] [lrange $vref 0 400] [lrange $vdd 0 400] 0.9
} "*ends outside*"
expect_failure "supply never reaches the working level" {
    fit_startup $time $vref [lmap v $vdd {expr {$v * 0.7}}] 0.9
} "*never rises*"

# Fall below the range at 1 mV/us from 1.2 V
puts "fall fit"
proc fall_waveform {shape} {
    set time {}
    set vdd {}
    set vref {}
    for {set k 0} {$k <= 7000} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set v [expr {$t < 60e-6 ? 1.2 : max(0.6, 1.2 - 1e3 * ($t - 60e-6))}]
        # falling: flat to 0.9 V, then down 1 mV a mV; rising: up 0.5 mV a mV below 1.0 V
        if {$shape eq "falling"} {
            set r [expr {$v > 0.9 ? 0.6 : 0.6 - ($v - 0.9) * -1.0}]
        } else {
            set r [expr {$v > 1.0 ? 0.6 : 0.6 + 0.5 * (1.0 - $v)}]
        }
        lappend time $t
        lappend vdd $v
        lappend vref $r
    }
    list $time $vdd $vref
}
lassign [fall_waveform falling] time vdd vref
expect_values "VREF falls below 0.9 V, band left at 0.894 V" {
    lassign [fit_fall $time $vdd $vref 60e-6] lowest table reference
    list $lowest [llength $table] [lindex $table 18] [lindex $table 19] $reference
} {0.894 2e-4 20 0 0 1e-9 -0.01 1e-5 0.6 1e-9}
lassign [fall_waveform rising] time vdd vref
expect_values "VREF rises below 1.0 V, band left at 0.988 V" {
    lassign [fit_fall $time $vdd $vref 60e-6] lowest table
    list $lowest [llength $table] [lindex $table end]
} {0.988 2e-4 11 0 0.01 1e-5}
expect_values "fall from 1.08 V, a corner at the low end" {
    set from_low [lmap v $vdd {expr {min($v, 1.08 - 2e-5)}}]
    lassign [fit_fall $time $from_low $vref 60e-6] lowest table reference
    list $lowest [lindex $table 0] $reference
} {0.988 2e-4 0 0 0.6 1e-9}
expect_failure "supply never falls" {
    fit_fall $time [lmap v $vdd {expr {1.2}}] $vref 60e-6
} "*never falls through 1.08*"
expect_failure "fall stops at 0.7 V with VREF in its band" {
    fit_fall $time [lmap v $vdd {expr {max($v, 0.7)}}] [lmap v $vref {expr {0.6}}] 60e-6
} "*ends at 0.7*"

# Buffer slew and settling at the pad
puts "buffer fit"
proc pad_waveform {slew tau} {
    set time {}
    set pad {}
    for {set k 0} {$k <= 3200} {incr k} {
        set t [expr {$k * 0.05e-6}]
        if {$t < 60e-6} {
            set p 0.0
        } elseif {$t < 130e-6} {
            set p [expr {min(0.6, $slew * ($t - 60e-6))}]
        } else {
            set p [expr {0.545 + 0.055 * exp(-($t - 130e-6) / $tau)}]
        }
        lappend time $t
        lappend pad $p
    }
    list $time $pad
}
expect_values "slew 0.05 V/us, settling 1 us" {fit_buffer {*}[pad_waveform 5e4 1e-6]} {5e4 50 1e-6 0.02e-6}
expect_values "slew 0.2 V/us, settling 0.3 us" {fit_buffer {*}[pad_waveform 2e5 0.3e-6]} {2e5 2000 0.3e-6 0.02e-6}
lassign [pad_waveform 5e4 1e-6] time pad
expect_failure "pad stays at 0 V" {fit_buffer $time [lmap p $pad {expr {0.0}}]} "*reaches*"

# Worst error and drift
puts "comparison"
expect_values "worst error second, model low" {worst_error {0.600 0.601} {0.6002 0.6015}} {5e-4 1e-12}
expect_values "worst error first, model high" {worst_error {0.6009 0.601} {0.6 0.6008}} {9e-4 1e-12}
expect_failure "no points to compare" {worst_error {} {}} "*0 model values*"
expect_failure "unequal counts" {worst_error {0.6 0.6} {0.6}} "*2 model values against 1*"
expect_values "box drift of a bow, cold end first" {
    box_drift {-40 105 32.5} {0.5995 0.5992 0.6}
} [list [expr {0.0008 / 0.5996 / 145 * 1e6}] 1e-9]

# Waveform comparison
proc lseq {first last} {
    set values {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend values $k
    }
    return $values
}
proc wave_rows {values {invalid_from Inf}} {
    set rows {}
    set k 0
    foreach v $values {
        set t [expr {$k * 1e-6}]
        lappend rows [list $t 1.2 [expr {$t >= $invalid_from ? "" : $v}]]
        incr k
    }
    return $rows
}
set flat [lrepeat 100 0.6]
set transistors [dict create time [lmap k [lseq 0 99] {expr {$k * 1e-6}}] vref $flat]
expect_values "model 0.8 mV high at 70 us" {
    wave_error [dict create step [wave_rows [lreplace $flat 70 70 0.6008]]] step $transistors 50e-6 1.0
} {8e-4 1e-9 0 0}
expect_values "model 0.3 mV low at 55 us, 0.2 mV high at 90 us" {
    wave_error [dict create step [wave_rows [lreplace [lreplace $flat 55 55 0.5997] 90 90 0.6002]]] \
        step $transistors 50e-6 1.0
} {3e-4 1e-9 0 0}
set falling [lmap k [lseq 0 99] {expr {$k < 80 ? 0.6 : 0.6 - 0.01 * ($k - 79)}}]
set transistors [dict create time [lmap k [lseq 0 99] {expr {$k * 1e-6}}] vref $falling]
expect_values "model invalid from 80 us where the transistors leave 5 % at 83 us" {
    wave_error [dict create fall [wave_rows $flat 80e-6]] fall $transistors 50e-6 0.05
} {0 1e-12 0 0}
expect_values "model valid to 90 us: eight points outside 5 % counted" {
    lassign [wave_error [dict create fall [wave_rows $flat 90e-6]] fall $transistors 50e-6 0.05] worst count
    list $worst $count
} {0.02 1e-9 8 0}
expect_failure "model rows end before the transistors" {
    wave_error [dict create step [lrange [wave_rows $flat] 0 60]] step \
        [dict create time [lmap k [lseq 0 99] {expr {$k * 1e-6}}] vref $flat] 50e-6 1.0
} "*outside the data*"

# Temperature runs
puts "ngspice outputs"
proc level_text {level vref {kick 1e-5} {split 2e-5}} {
    set text "supply = $level\nvref = $vref\nva = 0.57\nvb = [expr {0.57 + $split}]\nvq2 = 0.515\nkick = $kick\n"
    for {set k 0} {$k < 16} {incr k} {
        append text "tap$k = [expr {$vref * (1 + 0.005 * ($k - 8))}]\n"
    }
    return $text
}
proc write_levels {case levels} {
    set folder [file join $::cases $case]
    set index 0
    foreach level $levels {
        write_text [file join $folder level$index.txt] [level_text $level [expr {0.6 + 0.01 * ($level - 1.2)}]]
        incr index
    }
    return $folder
}
set folder [write_levels levels_good {1.32 1.2 1.08}]
expect_values "three levels read" {
    set result [read_levels $folder 25 {1.32 1.2 1.08} 1]
    list [dict get $result 1.32 vref] [dict get $result 1.08 vref] [dict get $result 1.2 vq2] \
        [dict get $result 1.32 tap8]
} {0.6012 1e-12 0.5988 1e-12 0.515 1e-12 0.6012 1e-12}
set folder [write_levels levels_missing {1.32 1.08}]
file delete [file join $folder level1.txt]
expect_failure "missing second level" {read_levels $folder 25 {1.32 1.08} 0} "no state file*"
set folder [write_levels levels_kick {1.32 1.08}]
write_text [file join $folder level0.txt] [level_text 1.32 0.6 0.5]
expect_failure "kick on at 1.32 V" {read_levels $folder 25 {1.32 1.08} 0} "*kick up to 0.5 V at 25 C, 1.32 V*"
set folder [write_levels levels_split {1.32 1.08}]
write_text [file join $folder level1.txt] [level_text 1.08 0.6 1e-5 0.02]
expect_failure "va and vb 20 mV apart at 1.08 V" {read_levels $folder 25 {1.32 1.08} 0} "*|vb - va| up to 20 mV*"
set folder [write_levels levels_supply {1.32 1.08}]
expect_failure "run at other supplies than asked" {read_levels $folder 25 {1.32 1.1} 0} "vdd is 1.08 V*"
set folder [write_levels levels_garbled {1.32 1.08}]
write_text [file join $folder level0.txt] [string map {"vq2 = 0.515" "vq2 = 0.5x15"} [level_text 1.32 0.6]]
expect_failure "garbled level" {read_levels $folder 25 {1.32 1.08} 0} "*is not a number"
set folder [write_levels levels_short {1.32 1.08}]
write_text [file join $folder level0.txt] "supply = 1.32\nvref = 0.6\n"
expect_failure "level cut short" {read_levels $folder 25 {1.32 1.08} 0} "*no value for va"
expect_failure "level without taps" {
    write_text [file join $cases levels_taps level0.txt] "supply = 1.32\nvref = 0.6\nva = 0.57\nvb = 0.57\nvq2 = 0.5\nkick = 0\n"
    read_levels [file join $cases levels_taps] 32.5 {1.32} 1
} "*no value for tap0"
set problems {}
foreach {supply celsius expected} {1.2 -4 {1.32 1.2 1.08} 1.2 10 {1.32 1.08} 1.08 68 {1.32 1.08} 1.32 -4 {1.32 1.08}} {
    if {[supply_levels $supply $celsius] ne $expected} {
        lappend problems "at $supply V, $celsius C: [supply_levels $supply $celsius], expected $expected"
    }
}
report "the corner's supply at the agreement temperatures only" $problems

# Order of the transistor runs
puts "run order"
set order [run_order [dict create short {{} {} 10} long {{} {} 30} middle {{} {} 20} also_long {{} {} 30}]]
report "longest first, equals in their order" [expr {$order eq {long also_long middle short} ? {} : [list "got $order"]}]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)]} {
        set env($name) /none
    }
}
set order [run_order [transistor_runs 1.2 27]]
set problems {}
if {[lrange $order 0 1] ne {levels_m4 levels_68}} {
    lappend problems "first [lrange $order 0 1], expected the levels with three supplies"
}
if {[lindex $order end] ne "startup" || [llength $order] != 17} {
    lappend problems "[llength $order] runs ending with [lindex $order end], expected 17 ending with startup"
}
report "three-level runs first and the start-up last at tt" $problems

# Parameter include
puts "parameter include"
set parameters [dict create corner_name test supply_low_v 1.08 supply_high_v 1.32 trim_step 0.005 \
    supply_hf_gain 0.02 supply_resonance_hz 1e5 supply_q 0.5 supply_peak_gain 0 valid_vdd_v 0.9 fall_step_v 0.1 startup_delay_s 4e-6 \
    startup_tau_s 3e-6 buffer_slew_v_per_s 5e4 buffer_tau_s 1e-6 fall_table {0 -0.002 -0.01}]
foreach node {vref vbe1 vb vbe2} {
    foreach end {low high} {
        dict set parameters ${node}_${end}_v 0.6
        dict set parameters ${node}_${end}_tc1 -1e-3
        dict set parameters ${node}_${end}_tc2 0
    }
}
set path [file join $cases written.svh]
expect_values "include written with its table" {
    write_parameters $path $parameters {"test header"}
    set text [join [read_lines $path include] \n]
    list [regexp {localparam real trim_step\s+= 0.005;} $text] [regexp {localparam int fall_points = 3;} $text] \
        [regexp {2: return -1.000000e-02;} $text]
} {1 0 1 0 1 0}
expect_failure "parameter left out" {
    write_parameters $path [dict remove $parameters buffer_tau_s] {}
} "no value for parameter buffer_tau_s"
expect_failure "parameter not a number" {
    write_parameters $path [dict replace $parameters trim_step x] {}
} "parameter trim_step is 'x'*"

# Model run lines
expect_failure "model run with no drift lines" {
    read_model_run {"point -40 1.08 0.6" "point 105 1.08 0.6"}
} "*0 drift lines"
expect_failure "garbled model line" {
    read_model_run {"point -40 1.08 0.6x"}
} "*is not a number"
expect_values "nan reads as invalid" {
    set lines {"point -40 1.08 0.6" "point 105 1.08 0.6" "drift -40 0.6" "drift 105 0.6"}
    foreach name {startup step fall} {
        lappend lines "wave $name 0 0 0" "wave $name 1e-6 1.2 nan"
    }
    llength [lindex [dict get [read_model_run $lines] fall] 1 2]
} {0 0}

# The model in Icarus
puts "model in Icarus"
set binary [file join $cases model_check.vvp]
proc compile_check {include} {
    set status [catch {exec iverilog -g2012 -o $::binary -I [file join $::project model] \
        -DTREMA_PARAMETERS="$include" [file join $::project model trema_analog.sv] \
        [file join $::inputs model_check.sv] 2>@1} message]
    list $status $message
}
set good [file join $inputs typical.svh]
lassign [compile_check $good] status message
report "model and check compile" [expr {$status ? [list "iverilog: $message"] : {}}]
set status [catch {exec vvp -n $binary 2>@1} output]
if {$status} {
    report "model runs on the hand-written include" [list "vvp failed"] $output
}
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
            if {$target eq ""} {
                continue
            }
            if {$tolerance eq "same"} {
                if {$value ne $target} {
                    lappend problems "got $value, expected $target"
                }
            } elseif {![string is double -strict $value] || ![near $value $target $tolerance]} {
                lappend problems "got $value, expected $target within $tolerance"
            }
        }
    }
    report $label $problems $::output
}
expect_line "model still off 2.6 us after 0.9 V" before {0.0 1e-12 0.0 0 1 same}
expect_line "model settled at 1.2 V, between the ends" typical \
    {0.6006 1e-9 0.0 0 1 same 0.57 1e-9 0.571 1e-9 0.51 1e-9}
expect_line "model at 105 C" hot [list [expr {0.6 + 2e-6 * 78 - 3e-7 * 78 ** 2 + 0.0006}] 1e-9]
expect_line "model at code 0" code0 [list [expr {0.6006 * 0.96}] 1e-9]
expect_line "model with trim 1x00" trim_unknown {nan same}
expect_line "model with trim z000" trim_floating {nan same}
expect_line "model at 1.32 V" high {0.6012 1e-9}
expect_line "model at 1.08 V" low {0.6 1e-9}
expect_line "model 20 ns after a 0.12 V step" step {0.6024 2e-5}
expect_line "model at 1.03 V, half a table step down" below {0.599 1e-9}
expect_line "model at 0.85 V" collapsed {nan same 0.0 0 1 same nan same}
expect_line "model started again at 1.2 V" back {0.6006 1e-9}
expect_line "pad 1 us after entry, slewing" entry_1us {0.6006 1e-9 0.05 1e-3 0 same}
expect_line "pad reads vref" sel0 {0.6006 1e-9 0.6006 1e-6 0 same}
expect_line "pad reads VBE1" sel1 {"" "" 0.57 1e-6 0 same}
expect_line "pad reads vb" sel2 {"" "" 0.571 1e-6 0 same}
expect_line "pad reads VBE2" sel3 {"" "" 0.51 1e-6 0 same}
expect_line "pad with sel x1" sel_unknown {"" "" nan same 0 same}
expect_line "pad with test_en x" test_unknown {"" "" nan same x same}
expect_line "pad off 1 ns after test_en falls" test_off {"" "" 0.0 0 1 same}
foreach {label pattern count} {
    "one warning for the supply" "*vdd = 0.85 V, below 0.9 V*" 1
    "one warning for the trim" "*trim = 1x00 is unknown*" 1
    "one warning for the test pins" "*test_en = 1, sel = x1*" 1
} {
    set found [llength [lsearch -all -glob [split $output \n] $pattern]]
    report $label [expr {$found == $count ? {} : [list "$found lines match '$pattern'"]}] $output
}

# Parameter checks of the model
set lines [read_lines $good include]
foreach {label edit pattern} {
    "vref in mV" {lmap line $lines {regsub {vref_low_v\s+= 0.6;} $line "vref_low_v = 600.0;"}}
        "*vref_low_v = 600 is outside 0.5 to 0.7 V*"
    "negative buffer time constant" {lmap line $lines {regsub {buffer_tau_s\s+= 1e-6;} $line "buffer_tau_s = -1e-6;"}}
        "*buffer_tau_s = -1e-06 is outside*"
    "fall table short of the lowest supply" {lmap line $lines {regsub {fall_points = 3;} $line "fall_points = 2;"}}
        "*fall table end = 0.98 is outside*"
} {
    set path [file join $cases [string map {" " _} $label].svh]
    write_text $path [join [eval $edit] \n]
    lassign [compile_check $path] status message
    set problems {}
    if {$status} {
        lappend problems "iverilog: $message"
    } else {
        set status [catch {exec vvp -n $binary 2>@1} message]
        if {!$status} {
            lappend problems "vvp exited with 0"
        }
        if {![string match $pattern $message]} {
            lappend problems "no message matching '$pattern'"
        }
    }
    report $label $problems $message
}
# A planted bug in a copy of the model must fail the collapse check
set copy [file join $cases planted]
file mkdir [file join $copy model]
file copy -force [file join $project model trema_analog.sv] [file join $copy model trema_analog.sv]
set problems {}
if {[catch {exec patch -d $copy -p1 -s -i [file join $here faults model_holds_vref.patch]} message]} {
    lappend problems "patch: $message"
} elseif {[catch {exec iverilog -g2012 -o $binary -I [file join $project model] -DTREMA_PARAMETERS="$good" \
        [file join $copy model trema_analog.sv] [file join $inputs model_check.sv] 2>@1} message]} {
    lappend problems "iverilog: $message"
} else {
    catch {exec vvp -n $binary 2>@1} message
    if {![regexp {collapsed vref (\S+)} $message -> value]} {
        lappend problems "no collapsed line"
    } elseif {$value eq "nan"} {
        lappend problems "the planted copy still reads nan at 0.85 V"
    }
}
report "planted bug model_holds_vref fails the collapse check" $problems

set path [file join $cases missing.svh]
write_text $path [join [lsearch -all -inline -not -glob $lines {*trim_step*}] \n]
lassign [compile_check $path] status message
report "include without trim_step does not compile" [expr {$status && [string match *trim_step* $message] ? {} : [list "status $status: $message"]}]
lassign [compile_check [file join $cases none.svh]] status message
report "missing include does not compile" [expr {$status ? {} : [list "compiled"]}]

finish
