# TREMA model bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]

# Temperatures and supplies of the transistor runs
set fit_temperatures {-40 32.5 105}
set check_temperatures {-30 -15 -4 10 45 68 85 100}
set agreement_temperatures {-4 68}
set supply_low 1.08
set supply_high 1.32
set drift_supply 1.08
set cold -40
set hot 105
set sweep_step 0.5
set untrimmed_code 8
set tap_count 16

# Supply step and slow falls
set step_size 0.12
set step_times {60e-6 100e-6 140e-6}
set step_edge 1e-6
set fall_start 60e-6
set fall_floor 0.6
set fall_fit_rate 1e3
set fall_check_rate 2e3
set fall_grid 0.01
set valid_band 0.01
set working_band 0.05
set compare_from 50e-6

# Highest frequency of the supply fit; the transfer falls again above it, where a 1 us edge has little
set supply_fit_top 10e6

# Test mode at the pad
set pad_on 60e-6
set pad_select_va 100e-6
set pad_select_vq2 130e-6
set pad_end 160e-6

# Start-up of each operating point of the supply levels, and its least number of time steps
set levels_optran "optran 1 0 0 10n 40u 20u"
set levels_optran_steps 4000

# ngspice runs at once; one thread each
set jobs [expr {[info exists ::env(MODEL_JOBS)] ? $::env(MODEL_JOBS) : 6}]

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

# Fit the supply transfer: the static gain reached through a resonant pair, a high-frequency gain, and a peak
#   H = g0 L + g_hf (1 - L) + m B,  L = 1 / (s^2 / w0^2 + s / (Q w0) + 1),  B = (s / w0) L
# For each w0 and Q on a logarithmic grid, coarse then fine, g_hf and m follow by least squares
# on the relative error, so that every frequency counts alike.
proc supply_terms {frequencies real imaginary gain resonance quality} {
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set ay 0.0
    set by 0.0
    set yy 0.0
    foreach f $frequencies hr $real hi $imaginary {
        # s / w0 = j u
        set u [expr {$f / $resonance}]
        set dr [expr {1.0 - $u * $u}]
        set di [expr {$u / $quality}]
        set dd [expr {$dr * $dr + $di * $di}]
        set lr [expr {$dr / $dd}]
        set li [expr {-$di / $dd}]
        set br [expr {-$u * $li}]
        set bi [expr {$u * $lr}]
        set hh [expr {$hr * $hr + $hi * $hi}]
        # Divide by H: (x + j y) / H = (x + j y)(hr - j hi) / |H|^2
        set ar [expr {((1.0 - $lr) * $hr + (-$li) * $hi) / $hh}]
        set ai [expr {((-$li) * $hr - (1.0 - $lr) * $hi) / $hh}]
        set cr [expr {($br * $hr + $bi * $hi) / $hh}]
        set ci [expr {($bi * $hr - $br * $hi) / $hh}]
        set er [expr {$hr - $gain * $lr}]
        set ei [expr {$hi - $gain * $li}]
        set yr [expr {($er * $hr + $ei * $hi) / $hh}]
        set yi [expr {($ei * $hr - $er * $hi) / $hh}]
        set aa [expr {$aa + $ar * $ar + $ai * $ai}]
        set ab [expr {$ab + $ar * $cr + $ai * $ci}]
        set bb [expr {$bb + $cr * $cr + $ci * $ci}]
        set ay [expr {$ay + $ar * $yr + $ai * $yi}]
        set by [expr {$by + $cr * $yr + $ci * $yi}]
        set yy [expr {$yy + $yr * $yr + $yi * $yi}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {$determinant <= 0} {
        return [list Inf 0 0]
    }
    set high [expr {($ay * $bb - $by * $ab) / $determinant}]
    set peak [expr {($by * $aa - $ay * $ab) / $determinant}]
    set residual [expr {$yy - 2.0 * ($high * $ay + $peak * $by) + $high * $high * $aa
        + 2.0 * $high * $peak * $ab + $peak * $peak * $bb}]
    list [expr {sqrt(max(0.0, $residual) / [llength $frequencies])}] $high $peak
}

proc fit_supply {frequencies real imaginary} {
    check_rising $frequencies frequency
    if {[llength $frequencies] < 10} {
        fail "[llength $frequencies] frequencies for the supply fit"
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "frequency [lindex $frequencies 0] is not positive"
    }
    foreach re $real im $imaginary f $frequencies {
        if {$re == 0 && $im == 0} {
            fail [format "the supply transfer is zero at %.6g Hz" $f]
        }
    }
    set gain [lindex $real 0]
    if {abs([lindex $imaginary 0]) > 0.1 * abs($gain)} {
        fail [format "the supply transfer at %.6g Hz is not yet flat" [lindex $frequencies 0]]
    }

    # Search the resonance inside the sweep, and Q from 0.1 to 10
    set low [expr {log10([lindex $frequencies 0])}]
    set high [expr {log10([lindex $frequencies end])}]
    set best [list Inf]
    foreach spacing {0.1 0.01 0.002} {
        if {[llength $best] == 1} {
            set resonances [list $low $high]
            set qualities {-1 1}
        } else {
            lassign $best -> -> -> r q
            set resonances [list [expr {$r - 10 * $spacing}] [expr {$r + 10 * $spacing}]]
            set qualities [list [expr {$q - 10 * $spacing}] [expr {$q + 10 * $spacing}]]
        }
        for {set r [lindex $resonances 0]} {$r <= [lindex $resonances 1] + 1e-9} {set r [expr {$r + $spacing}]} {
            for {set q [lindex $qualities 0]} {$q <= [lindex $qualities 1] + 1e-9} {set q [expr {$q + $spacing}]} {
                lassign [supply_terms $frequencies $real $imaginary $gain [expr {10.0 ** $r}] [expr {10.0 ** $q}]] \
                    error high_gain peak
                if {$error < [lindex $best 0]} {
                    set best [list $error $high_gain $peak $r $q]
                }
            }
        }
    }
    lassign $best error high_gain peak r q
    if {$r <= $low + 1e-9 || $r >= $high - 1e-9 || $q <= -1 + 1e-9 || $q >= 1 - 1e-9} {
        fail [format "the supply fit ends at the edge of its search (resonance %.3g Hz, Q %.3g)" \
            [expr {10.0 ** $r}] [expr {10.0 ** $q}]]
    }
    list $gain $high_gain [expr {10.0 ** $r}] [expr {10.0 ** $q}] $peak $error
}

# Fit the start-up delay and time constant
# The model's envelope 1 - exp(-(t - delay) / tau) starts when vdd passes the lowest working
# supply, and is placed through the first crossing of half the final value and the entry into
# the 1 % band.
proc fit_startup {time vref vdd level} {
    check_rising $time time
    set end [lindex $time end]
    set final [window_mean $time $vref [expr {$end - 10e-6}] $end]
    if {$final <= 0} {
        idle [format "vref ends at %.6g V" $final]
    }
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
    list $delay $tau $settle
}

# Fit the fall below the range: the lowest working supply and VREF's change on a grid
# VREF is taken against its value where vdd passes the low end of the range; the lowest working
# supply is where it first leaves the valid band on the way down.
proc fit_fall {time vdd vref start} {
    check_rising $time time
    # Start where vdd passes the low end of the range, or at the start of the fall at a corner there
    set top [crossing $time $vdd $::supply_low down $start]
    if {$top eq "" && abs([value_at $time $vdd $start] - $::supply_low) < 1e-3} {
        set top $start
    }
    if {$top eq ""} {
        fail [format "vdd never falls through %.6g V" $::supply_low]
    }
    set top_vdd [value_at $time $vdd $top]
    set reference [value_at $time $vref $top]
    set lowest ""
    foreach t $time v $vdd r $vref {
        if {$t > $top && abs($r - $reference) > $::valid_band * $reference} {
            set lowest $v
            break
        }
    }
    if {$lowest eq ""} {
        set lowest [tcl::mathfunc::min {*}$vdd]
        if {$lowest > $::fall_floor + 1e-3} {
            fail [format "the fall ends at %.4g V, above %.4g V" $lowest $::fall_floor]
        }
    }
    set table {}
    for {set k 0} {1} {incr k} {
        set level [expr {$::supply_low - $k * $::fall_grid}]
        set at [expr {$level >= $top_vdd ? $top : [crossing $time $vdd $level down $top]}]
        if {$at eq ""} {
            fail [format "vdd never falls through %.4g V" $level]
        }
        lappend table [expr {[value_at $time $vref $at] - $reference}]
        if {$level <= $lowest + 1e-9} {
            break
        }
    }
    list $lowest $table $reference
}

# Fit the buffer's slew from the pad's rise on entry, and its settling from the step from VBE1 to VBE2
proc fit_buffer {time pad} {
    check_rising $time time
    set final [window_mean $time $pad [expr {$::pad_select_va - 10e-6}] $::pad_select_va]
    set low [crossing $time $pad [expr {0.2 * $final}] up [expr {$::pad_on - 1e-6}]]
    set high [crossing $time $pad [expr {0.8 * $final}] up [expr {$::pad_on - 1e-6}]]
    if {$final <= 0.3 || $low eq "" || $high eq "" || $high <= $low} {
        idle [format "the pad reaches %.4g V after test mode is entered" $final]
    }
    set slew [expr {0.6 * $final / ($high - $low)}]

    set before [window_mean $time $pad [expr {$::pad_select_vq2 - 10e-6}] $::pad_select_vq2]
    set after [window_mean $time $pad [expr {$::pad_end - 10e-6}] $::pad_end]
    set span [expr {$before - $after}]
    if {$span <= 0.01} {
        idle [format "the pad moves by %.4g V from VBE1 to VBE2" $span]
    }
    set first [crossing $time $pad [expr {$before - 0.1 * $span}] down [expr {$::pad_select_vq2 - 1e-6}]]
    set last [crossing $time $pad [expr {$before - 0.9 * $span}] down [expr {$::pad_select_vq2 - 1e-6}]]
    if {$first eq "" || $last eq "" || $last <= $first} {
        idle "the pad does not settle from VBE1 to VBE2"
    }
    list $slew [expr {($last - $first) / log(9.0)}]
}

# Write the parameter include of one corner
proc write_parameters {path values comments} {
    set scalars {
        supply_low_v supply_high_v
        vref_low_v vref_low_tc1 vref_low_tc2 vref_high_v vref_high_tc1 vref_high_tc2
        vbe1_low_v vbe1_low_tc1 vbe1_low_tc2 vbe1_high_v vbe1_high_tc1 vbe1_high_tc2
        vb_low_v vb_low_tc1 vb_low_tc2 vb_high_v vb_high_tc1 vb_high_tc2
        vbe2_low_v vbe2_low_tc1 vbe2_low_tc2 vbe2_high_v vbe2_high_tc1 vbe2_high_tc2
        trim_step supply_hf_gain supply_resonance_hz supply_q supply_peak_gain valid_vdd_v fall_step_v
        startup_delay_s startup_tau_s buffer_slew_v_per_s buffer_tau_s
    }
    foreach name [concat corner_name $scalars fall_table] {
        if {![dict exists $values $name]} {
            fail "no value for parameter $name"
        }
    }
    set text ""
    foreach line $comments {
        append text "// $line\n"
    }
    append text "localparam string corner_name = \"[dict get $values corner_name]\";\n"
    foreach name $scalars {
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value} {
            fail "parameter $name is '$value', not a number"
        }
        append text [format "localparam real %-20s = %.9g;\n" $name $value]
    }
    set table [dict get $values fall_table]
    append text "localparam int fall_points = [llength $table];\n"
    append text "\nfunction automatic real fall_table(input int index);\n    case (index)\n"
    set index 0
    foreach value $table {
        append text [format "        %d: return %.6e;\n" $index $value]
        incr index
    }
    append text "        default: return 0.0;\n    endcase\nendfunction\n"
    write_file $path $text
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

proc deck_head {title supply_source {test_sources ""}} {
    set pdk [environment PDK_ROOT]
    if {$test_sources eq ""} {
        set test_sources "* test mode off\nVtest test_level 0 0\nVsel0 sel0_level 0 0\nVsel1 sel1_level 0 0"
    }
    return "* model: $title
.include [environment SIGNOFF_HEADER]
.include [environment SIGNOFF_NETLIST]
.include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include [file join $::root benches board.inc]
[macro_text]

$supply_source
.include [file join $::root benches macro.inc]

$test_sources

Xdut vdd 0 vref trim0 trim1 trim2 trim3 test_en sel0 sel1 pad trema_analog
Xload vref 0 vref_load
"
}

proc pwl {points} {
    set text "PWL("
    foreach {t v} $points {
        append text [format " %.6gu %.6g" [expr {$t * 1e6}] $v]
    }
    append text " )"
}

proc write_data {file names} {
    set lets ""
    set vectors {}
    foreach {name node} $names {
        append lets "let $name = v($node)\n"
        lappend vectors $name
    }
    return "${lets}set wr_singlescale\nset wr_vecnames\nwrdata $file $vectors\n"
}

# Operating points at each supply level of one temperature
# Each is its own operating point from the circuit's start-up (optran in steps of 10 ns up to 40 us,
# nodesets, KLU), as in the drift bench; in steps of 20 ns up to 100 us, half the points at 1.32 V
# failed at tt. A transient through the supply ramp instead stalls where the extracted HBTs'
# self-heating meets NaN (a planted start-up fault at -40 C ran for over ten minutes without
# reaching 20 us). The drift bench holds its start-up to 60 us; here 40 us read VREF within 15 uV
# of it (slow, 105 C, 1.32 V; 1.6 uV at -40 C) in two thirds of the time, while 30 us left VREF
# 65 uV short at slow, -40 C, 1.08 V.
proc levels_deck {celsius levels with_taps} {
    set names {supply vdd vref vref va xdut.va vb xdut.vb vq2 xdut.vq2 kick xdut.xstartup.kick}
    if {$with_taps} {
        foreach tap [tap_names] {
            lappend names $tap xdut.$tap
        }
    }
    set text [deck_head "supply levels at $celsius C" "Vsupply supply 0 dc [lindex $levels 0]"]
    append text "
.option klu
.nodeset v(xdut.vg)={vdd-0.64} v(xdut.nd1)={vdd-0.45} v(xdut.nd2)={vdd-0.45} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6

.control
$::levels_optran
option temp=$celsius
save [lmap {name node} $names {set node}]
"
    set index 0
    foreach level $levels {
        append text "alter vsupply dc = $level
op
"
        foreach {name node} $names {
            if {$name ne "vref"} {
                append text "let $name = v($node)
"
            }
        }
        append text "print [lmap {name node} $names {set name}] > level$index.txt
"
        incr index
    }
    append text ".endc
.end
"
}

# Operating point and ac run from vdd to vref at the corner
# The start-up runs to 100 us: from a start-up of 40 us, as the supply levels have, the supply fit
# moved its peak from 72 to 77 kHz at tt and the step figure from 0.91 to 1.09 mV.
proc supply_deck {celsius} {
    set text [deck_head "supply transfer at $celsius C" "Vsupply supply 0 dc {vdd} ac 1"]
    append text "
.option klu
.nodeset v(xdut.vg)={vdd-0.64} v(xdut.nd1)={vdd-0.45} v(xdut.nd2)={vdd-0.45} v(xdut.va)=0.6 v(xdut.vb)=0.6 v(vref)=0.6

.control
optran 1 0 0 20n 100u 20u
save vref vdd xdut.va xdut.vb xdut.xstartup.kick
option temp=$celsius
op
let va = v(xdut.va)
let vb = v(xdut.vb)
let kick = v(xdut.xstartup.kick)
print vref va vb kick > point.txt
ac dec 10 1 100Meg
let transfer = v(vref) / v(vdd)
let hr = real(transfer)
let hi = imag(transfer)
set wr_singlescale
set wr_vecnames
wrdata supply.txt hr hi
.endc
.end
"
}

proc transient_deck {title celsius points tstep stop names file {test_sources ""}} {
    set text [deck_head $title "Vsupply supply 0 [pwl $points]" $test_sources]
    append text "
.control
option temp=$celsius
save [lmap {name node} $names {set node}]
tran $tstep [format %.6gu [expr {$stop * 1e6}]]
[write_data $file $names].endc
.end
"
}

proc step_points {supply} {
    set other [expr {$supply - $::step_size}]
    if {$other < $::supply_low - 1e-9} {
        set other [expr {$supply + $::step_size}]
    }
    lassign $::step_times up down end
    list 0 0 10e-6 $supply $up $supply [expr {$up + $::step_edge}] $other \
        $down $other [expr {$down + $::step_edge}] $supply $end $supply
}

proc fall_points {supply rate} {
    set end [expr {$::fall_start + ($supply - $::fall_floor) / $rate}]
    list 0 0 10e-6 $supply $::fall_start $supply $end $::fall_floor [expr {$end + 10e-6}] $::fall_floor
}

proc pad_sources {} {
    set on [expr {$::pad_on + 1e-9}]
    set va [expr {$::pad_select_va + 1e-9}]
    set vq2 [expr {$::pad_select_vq2 + 1e-9}]
    return "* test mode from $::pad_on s, VBE1 from $::pad_select_va s, VBE2 from $::pad_select_vq2 s
Vtest test_level 0 PWL(0 0 [format %.9g $::pad_on] 0 [format %.9g $on] {vdd})
Vsel0 sel0_level 0 PWL(0 0 [format %.9g $::pad_select_va] 0 [format %.9g $va] {vdd})
Vsel1 sel1_level 0 PWL(0 0 [format %.9g $::pad_select_vq2] 0 [format %.9g $vq2] {vdd})"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

# Run ngspice on the deck of each folder, a few at a time, one thread a run
# Returns the folders whose run failed or left an output missing or empty; ngspice goes on past a
# failed operating point and writes an empty file for it.
proc simulate {runs} {
    set waiting $runs
    set running {}
    set failed {}
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        while {[llength $waiting] > 0 && [dict size $running] < $::jobs} {
            set waiting [lassign $waiting folder outputs]
            foreach output $outputs {
                file delete [file join $folder $output]
            }
            # The shell stays until ngspice ends, so that the pipe closes with the run and not before
            set channel [open |[list sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set ::simulation_done $channel]
            dict set running $channel [list $folder $outputs]
        }
        vwait ::simulation_done
        set channel $::simulation_done
        read $channel
        if {![eof $channel]} {
            continue
        }
        fconfigure $channel -blocking 1
        lassign [dict get $running $channel] folder outputs
        dict unset running $channel
        set status [catch {close $channel}]
        foreach output $outputs {
            set path [file join $folder $output]
            if {![file isfile $path] || [file size $path] == 0} {
                set status 1
            }
        }
        if {$status} {
            lappend failed $folder
        }
        progress "[file tail $folder] [expr {$status ? {failed} : {done}}]"
    }
    return $failed
}

# Supply levels of each temperature run: 1.32 V, the corner's supply where it lies between and the
# temperature is one of the agreement row's, and 1.08 V
proc supply_levels {supply celsius} {
    set levels [list $::supply_high]
    if {$supply > $::supply_low + 1e-9 && $supply < $::supply_high - 1e-9
            && [lsearch -real $::agreement_temperatures $celsius] >= 0} {
        lappend levels $supply
    }
    lappend levels $::supply_low
}

# Every transistor run of the corner
proc transistor_runs {supply celsius} {
    set runs {}
    foreach temperature [concat $::fit_temperatures $::check_temperatures] {
        set levels [supply_levels $supply $temperature]
        set with_taps [expr {$temperature == [lindex $::fit_temperatures 1]}]
        set outputs {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lappend outputs level$index.txt
        }
        dict set runs levels_[point_name $temperature] [list $outputs \
            [levels_deck $temperature $levels $with_taps] [expr {[llength $levels] * $::levels_optran_steps}]]
    }
    dict set runs supply [list {point.txt supply.txt} [supply_deck $celsius] [time_steps 100e-6 20e-9]]
    set names {vdd vdd vref vref va xdut.va vb xdut.vb kick xdut.xstartup.kick}
    dict set runs startup [list startup.txt [transient_deck "start-up after a 10 us supply ramp" \
        $celsius [list 0 0 10e-6 $supply] 0.05u 80e-6 $names startup.txt] [time_steps 80e-6 0.05e-6]]
    set stop [lindex $::step_times end]
    dict set runs step [list step.txt [transient_deck "1 us supply steps" $celsius \
        [step_points $supply] 0.05u $stop $names step.txt] [time_steps $stop 0.05e-6]]
    foreach {name rate} [list fall_fit $::fall_fit_rate fall_check $::fall_check_rate] {
        set points [fall_points $supply $rate]
        set stop [lindex $points end-1]
        dict set runs $name [list fall.txt [transient_deck "supply fall at [expr {$rate * 1e-3}] mV/us" \
            $celsius $points 0.2u $stop $names fall.txt] [time_steps $stop 0.2e-6]]
    }
    dict set runs pad [list pad.txt [transient_deck "test mode at the pad" $celsius [list 0 0 10e-6 $supply] 0.05u \
        $::pad_end [concat $names pad pad] pad.txt [pad_sources]] [time_steps $::pad_end 0.05e-6]]
    return $runs
}

# Least number of time steps of a run, at its largest step
proc time_steps {stop step} {
    expr {round($stop / $step)}
}

# Halve the time steps of a deck, and give the start-up of a supply level 60 us
# Where the extracted HBTs' self-heating stops a run (seen at the fast corner), finer steps get through.
proc finer {text} {
    string map {"optran 1 0 0 20n 100u 20u" "optran 1 0 0 10n 60u 20u"
        "optran 1 0 0 10n 40u 20u" "optran 1 0 0 5n 60u 20u" "tran 0.2u " "tran 0.1u "
        "tran 0.1u " "tran 0.05u " "tran 0.05u " "tran 0.025u "} $text
}

# Names of the runs, the most time steps first, so that a short run ends the bench
# lsort keeps runs of equal length in their order.
proc run_order {runs} {
    lmap entry [lsort -decreasing -integer -index 1 [lmap {name run} $runs {list $name [lindex $run 2]}]] {
        lindex $entry 0
    }
}

# Run them all, and the failed ones once more
proc run_transistors {folder supply celsius} {
    set runs [transistor_runs $supply $celsius]
    set list {}
    foreach name [run_order $runs] {
        lassign [dict get $runs $name] outputs text
        set run_folder [file join $folder $name]
        file mkdir $run_folder
        write_file [file join $run_folder run.sp] $text
        lappend list $run_folder $outputs
    }
    progress "[dict size $runs] transistor runs, $::jobs at a time"
    set failed [simulate $list]

    # Run failed decks again in finer steps
    if {[llength $failed] > 0} {
        set retries {}
        foreach run_folder $failed {
            file rename -force [file join $run_folder run.log] [file join $run_folder run_first.log]
            lassign [dict get $runs [file tail $run_folder]] outputs text
            write_file [file join $run_folder run.sp] [finer $text]
            lappend retries $run_folder $outputs
        }
        progress "again: [lmap run_folder $failed {file tail $run_folder}]"
        foreach run_folder [simulate $retries] {
            fail "ngspice failed twice in [file tail $run_folder] (see [file join $run_folder run.log])"
        }
    }
}

# Read a temperature run: each level's operating point, in the working state
proc read_levels {folder celsius levels with_taps} {
    set names {supply vref va vb vq2 kick}
    if {$with_taps} {
        set names [concat $names [tap_names]]
    }
    set result {}
    set index 0
    foreach level $levels {
        set where [format "at %s C, %.3g V" $celsius $level]
        set state [read_state [file join $folder level$index.txt] $names]
        set reason [working_judgement [expr {abs([dict get $state vb] - [dict get $state va])}] \
            [dict get $state kick] $where]
        if {$reason ne ""} {
            idle $reason
        }
        if {abs([dict get $state supply] - $level) > 1e-3} {
            fail [format "vdd is %.4g V %s" [dict get $state supply] $where]
        }
        dict set result $level $state
        incr index
    }
    return $result
}

# Read a transient with the working state judged before its first supply change
proc read_wave {path names before} {
    set data [read_columns $path [concat time $names] 100]
    set time [dict get $data time]
    check_rising $time time
    cover $time [expr {$before - 10e-6}] $before
    set split 0.0
    set kick -Inf
    foreach t $time va [dict get $data va] vb [dict get $data vb] k [dict get $data kick] {
        if {$t >= $before - 10e-6 && $t <= $before} {
            set split [expr {max($split, abs($vb - $va))}]
            set kick [expr {max($kick, $k)}]
        }
    }
    set reason [working_judgement $split $kick "in [file tail [file dirname $path]] before [expr {$before * 1e6}] us"]
    if {$reason ne ""} {
        idle $reason
    }
    return $data
}

# Gather every transistor run
proc read_transistors {folder supply} {
    set temperatures {}
    foreach celsius [concat $::fit_temperatures $::check_temperatures] {
        set levels [supply_levels $supply $celsius]
        set with_taps [expr {$celsius == [lindex $::fit_temperatures 1]}]
        dict set temperatures $celsius [read_levels [file join $folder levels_[point_name $celsius]] \
            $celsius $levels $with_taps]
    }

    set state [read_state [file join $folder supply point.txt] {vref va vb kick}]
    set reason [working_judgement [expr {abs([dict get $state vb] - [dict get $state va])}] \
        [dict get $state kick] "at the ac run's operating point"]
    if {$reason ne ""} {
        idle $reason
    }
    set transfer [read_columns [file join $folder supply supply.txt] {frequency hr hi} 10]

    set names {vdd vref va vb kick}
    set startup [read_wave [file join $folder startup startup.txt] $names 80e-6]
    set step [read_wave [file join $folder step step.txt] $names [lindex $::step_times 0]]
    set fall_fit [read_wave [file join $folder fall_fit fall.txt] $names $::fall_start]
    set fall_check [read_wave [file join $folder fall_check fall.txt] $names $::fall_start]
    set pad [read_wave [file join $folder pad pad.txt] [concat $names pad] $::pad_on]
    dict create temperatures $temperatures transfer $transfer startup $startup step $step \
        fall_fit $fall_fit fall_check $fall_check pad $pad
}

# Fit every parameter of the model
proc fit_model {runs corner} {
    set values [dict create corner_name $corner supply_low_v $::supply_low supply_high_v $::supply_high]
    set temperatures $::fit_temperatures
    foreach {prefix node} {vref vref vbe1 va vb vb vbe2 vq2} {
        foreach {end level} [list low $::supply_low high $::supply_high] {
            set ys [lmap celsius $temperatures {
                dict get $runs temperatures $celsius $level $node
            }]
            lassign [fit_polynomial $temperatures $ys 2 27.0] c0 c1 c2
            dict set values ${prefix}_${end}_v $c0
            dict set values ${prefix}_${end}_tc1 $c1
            dict set values ${prefix}_${end}_tc2 $c2
        }
    }

    set middle [dict get $runs temperatures [lindex $temperatures 1] $::supply_high]
    dict set values trim_step [fit_trim_step [lmap tap [tap_names] {dict get $middle $tap}] $::untrimmed_code]

    set transfer [dict get $runs transfer]
    set frequencies {}
    set real {}
    set imaginary {}
    foreach f [dict get $transfer frequency] re [dict get $transfer hr] im [dict get $transfer hi] {
        if {$f <= $::supply_fit_top} {
            lappend frequencies $f
            lappend real $re
            lappend imaginary $im
        }
    }
    lassign [fit_supply $frequencies $real $imaginary] gain high_gain resonance quality peak error
    dict set values supply_hf_gain $high_gain
    dict set values supply_resonance_hz $resonance
    dict set values supply_q $quality
    dict set values supply_peak_gain $peak

    set fall [dict get $runs fall_fit]
    lassign [fit_fall [dict get $fall time] [dict get $fall vdd] [dict get $fall vref] $::fall_start] \
        lowest table
    dict set values valid_vdd_v $lowest
    dict set values fall_step_v $::fall_grid
    dict set values fall_table $table

    set startup [dict get $runs startup]
    lassign [fit_startup [dict get $startup time] [dict get $startup vref] [dict get $startup vdd] $lowest] \
        delay tau settle
    dict set values startup_delay_s $delay
    dict set values startup_tau_s $tau

    set pad [dict get $runs pad]
    lassign [fit_buffer [dict get $pad time] [dict get $pad pad]] slew settling
    dict set values buffer_slew_v_per_s $slew
    dict set values buffer_tau_s $settling
    list $values [dict create settle $settle supply_gain $gain supply_fit_error $error]
}

# Stimulus for the model bench in Icarus: the transistor runs' supplies and temperatures
proc stimulus_text {supply celsius} {
    set text ""
    foreach temperature [concat $::fit_temperatures $::check_temperatures] {
        foreach level [supply_levels $supply $temperature] {
            append text "point $temperature $level\n"
        }
    }
    append text "drift $::cold $::hot $::sweep_step $::drift_supply\n"
    foreach {name points interval} [list \
            startup [list 0 0 10e-6 $supply 80e-6 $supply] 100 \
            step [step_points $supply] 20 \
            fall [fall_points $supply $::fall_check_rate] 100] {
        append text "wave $name $celsius $interval\n"
        foreach {t v} $points {
            append text "at $name $t $v\n"
        }
    }
    return $text
}

# Read the model bench's lines from Icarus; an invalid vref (nan) reads as an empty value
proc read_model_run {lines} {
    set run [dict create point {} drift {} startup {} step {} fall {}]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        switch -- $kind {
            point {
                if {[llength $fields] != 4} {
                    fail "model run: '$line' is not 'point temp vdd vref'"
                }
                dict lappend run point [lmap text [lrange $fields 1 end] {parse_number $text "model run"}]
            }
            drift {
                if {[llength $fields] != 3} {
                    fail "model run: '$line' is not 'drift temp vref'"
                }
                dict lappend run drift [lmap text [lrange $fields 1 end] {parse_number $text "model run"}]
            }
            wave {
                lassign $fields -> name t v vref
                if {[llength $fields] != 5 || $name ni {startup step fall}} {
                    fail "model run: '$line' is not 'wave startup|step|fall t vdd vref'"
                }
                set row [list [parse_number $t "model run"] [parse_number $v "model run"]]
                lappend row [expr {[string match -nocase *nan $vref] ? "" : [parse_number $vref "model run"]}]
                dict lappend run $name $row
            }
        }
    }
    foreach kind {point drift startup step fall} {
        if {[llength [dict get $run $kind]] < 2} {
            fail "model run: [llength [dict get $run $kind]] $kind lines"
        }
    }
    return $run
}

# Run the model in Icarus
proc run_model {folder parameter_path supply celsius} {
    set binary [file join $folder model_tb.vvp]
    set stimulus [file join $folder model_stimulus.txt]
    file delete $binary
    write_file $stimulus [stimulus_text $supply $celsius]
    progress "model in Icarus"
    if {[catch {exec iverilog -g2012 -o $binary -I [file join $::root model] \
            -DTREMA_PARAMETERS="$parameter_path" \
            [file join $::root model trema_analog.sv] [file join $::root benches model_tb.sv]} message]} {
        fail "iverilog: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $binary +stimulus=$stimulus} output]} {
        fail "vvp: [lindex [split $output \n] 0]"
    }
    write_file [file join $folder model_run.txt] $output
    read_model_run [split $output \n]
}

# Model value at a temperature and supply
proc model_point {run celsius level} {
    foreach row [dict get $run point] {
        lassign $row t v vref
        if {abs($t - $celsius) < 1e-6 && abs($v - $level) < 1e-6} {
            return $vref
        }
    }
    fail "the model run has no point at $celsius C, $level V"
}

# Worst difference of a model waveform from the transistors' from a time on
# Where the transistors leave the working band around their value at that time, the model must
# be invalid; those points are counted, and the rest compared.
proc wave_error {run name transistors from band} {
    set rows [dict get $run $name]
    set model_time [lmap row $rows {lindex $row 0}]
    check_rising $model_time "model time"
    set time [dict get $transistors time]
    set vref [dict get $transistors vref]
    cover $time $from [lindex $time end]
    cover $model_time $from [lindex $time end]
    set reference [value_at $time $vref $from]
    set worst 0.0
    set compared 0
    set false_valid 0
    set index 0
    foreach t $time v $vref {
        if {$t < $from} {
            continue
        }
        # Take the nearest model row at or before t, and the next, for interpolation
        while {$index < [llength $rows] - 2 && [lindex $rows [expr {$index + 1}] 0] <= $t} {
            incr index
        }
        set first [lindex $rows $index 2]
        set second [lindex $rows [expr {$index + 1}] 2]
        set working [expr {abs($v - $reference) <= $band * $reference}]
        if {$first eq "" || $second eq ""} {
            continue
        }
        if {!$working} {
            incr false_valid
            continue
        }
        set t0 [lindex $rows $index 0]
        set t1 [lindex $rows [expr {$index + 1}] 0]
        set model [expr {$first + ($second - $first) * ($t - $t0) / ($t1 - $t0)}]
        set worst [expr {max($worst, abs($model - $v))}]
        incr compared
    }
    if {$compared < 10} {
        fail "$name: $compared points compared"
    }
    list $worst $false_valid
}

# Compare the model with the transistors
proc model_figures {run runs supply} {
    set model {}
    set transistors {}
    foreach celsius $::agreement_temperatures {
        lappend model [model_point $run $celsius $supply]
        lappend transistors [dict get $runs temperatures $celsius $supply vref]
    }
    set agreement [worst_error $model $transistors]

    set model {}
    set transistors {}
    foreach celsius $::check_temperatures {
        foreach level [list $::supply_low $::supply_high] {
            lappend model [model_point $run $celsius $level]
            lappend transistors [dict get $runs temperatures $celsius $level vref]
        }
    }
    set ends [worst_error $model $transistors]

    set drift [dict get $run drift]
    set temperatures [lmap row $drift {lindex $row 0}]
    if {[tcl::mathfunc::min {*}$temperatures] > $::cold || [tcl::mathfunc::max {*}$temperatures] < $::hot} {
        fail "the model's drift sweep does not reach $::cold and $::hot C"
    }
    set drift_ppm [box_drift $temperatures [lmap row $drift {lindex $row 1}]]

    set startup [dict get $run startup]
    set time [lmap row $startup {lindex $row 0}]
    set vref [lmap row $startup {lindex $row 2}]
    if {"" in $vref} {
        set vref [lmap value $vref {expr {$value eq "" ? 0.0 : $value}}]
    }
    set end [lindex $time end]
    set final [window_mean $time $vref [expr {$end - 10e-6}] $end]
    set settle [settle_time $time $vref $final [expr {0.01 * $final}]]

    lassign [wave_error $run step [dict get $runs step] $::compare_from 1.0] step_error
    lassign [wave_error $run fall [dict get $runs fall_check] $::compare_from $::working_band] \
        fall_error false_valid

    list error_mv [expr {$agreement * 1e3}] ends_error_mv [expr {$ends * 1e3}] drift_ppm $drift_ppm \
        startup_us [expr {$settle * 1e6}] step_error_mv [expr {$step_error * 1e3}] \
        fall_error_mv [expr {$fall_error * 1e3}] fall_false_valid $false_valid
}

# Fit the model from the transistor runs in folder, and compare it with them
proc fit_and_compare {folder corner process supply celsius} {
    set runs [read_transistors $folder $supply]
    lassign [fit_model $runs $corner] values fit

    set parameter_path [file join $folder trema_$corner.svh]
    write_parameters $parameter_path $values [list \
        "trema_analog parameters, corner $corner ($process, $supply V, $celsius C)" \
        "Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with" \
        "trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C," \
        "an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad," \
        "at the corner's supply and temperature. Do not edit."]
    progress "parameters written to $parameter_path"

    set run [run_model $folder $parameter_path $supply $celsius]
    set figures [model_figures $run $runs $supply]
    lappend figures startup_transistors_us [expr {[dict get $fit settle] * 1e6}] \
        lowest_vdd_v [dict get $values valid_vdd_v] \
        supply_fit_error [dict get $fit supply_fit_error]
    return $figures
}

proc main {} {
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set supply [parse_number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    set celsius [parse_number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]
    set process [environment SIGNOFF_PROCESS]

    run_transistors $folder $supply $celsius
    fit_and_compare $folder $corner $process $supply $celsius
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    print_figures main
}
