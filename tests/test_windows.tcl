# Node window tests

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] tools windows.tcl]
# Generated inputs go to the build folder, which git ignores
set cases [file join [file dirname $here] build test_windows]
source [file join $here report.tcl]

# Write one run's figures as the post script prints them
proc write_run {case folder figures} {
    set path [file join $::cases $case nodes $folder]
    file mkdir $path
    set channel [open [file join $path post.log] w]
    foreach {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
    }
    close $channel
}

# Three samples a corner at m - d, m and m + d, so that each sigma is d;
# VBE1's samples carry offsets of -2, 0 and +2 mV at tt, which the reading must add
set samples {
    tt {
        pad_mv {602 2} va_mv {574.4 0.4} offset_mv {0 2} split_mv {0.03 0.02} ptat_mv {54.9 0.1}
    }
    slow {
        pad_mv {606 1} va_mv {580.5 0.5} offset_mv {0 0} split_mv {0 0.1} ptat_mv {54.2 0.2}
    }
    fast {
        pad_mv {596 1} va_mv {561 1} offset_mv {0 0} split_mv {0.3 0.1} ptat_mv {55.6 0.1}
    }
}

# Nominal runs, each figure's value at 27 C and its slopes below and above in uV/C
set nominal {
    tt {
        pad_mv {600 10 20} va_mv {574 -1500 -1600} offset_mv {-0.05 0 0}
        split_mv {0.03 -1 -2} ptat_mv {54.9 180 190}
    }
    slow {
        pad_mv {606 10 10} va_mv {580 -1400 -1700} offset_mv {-0.05 0 0}
        split_mv {0 -1 -1} ptat_mv {54.2 170 200}
    }
    fast {
        pad_mv {596 20 0} va_mv {561 -1600 -1500} offset_mv {-0.05 0 0}
        split_mv {0.3 0 -3} ptat_mv {55.6 200 180}
    }
}

proc write_case {case {corners {tt slow fast}} {count 3}} {
    file delete -force [file join $::cases $case]
    foreach corner $corners {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set figures {}
            dict for {name pair} [dict get $::samples $corner] {
                lassign $pair middle step
                lappend figures $name [expr {$middle + ($sample - 2) * $step}]
            }
            write_run $case ${corner}_temp_27_vdd_1.2_sample_$sample $figures
        }
        foreach temp {-40 27 105} {
            set figures {}
            dict for {name triple} [dict get $::nominal $corner] {
                lassign $triple middle below above
                set slope [expr {$temp < 27 ? $below : $above}]
                lappend figures $name [expr {$middle + 1e-3 * $slope * ($temp - 27)}]
            }
            write_run $case ${corner}_temp_${temp}_vdd_1.2 $figures
        }
    }
}

proc run {case count} {
    set status [catch {
        exec [info nameofexecutable] $::script [file join $::cases $case] $count \
            [file join $::cases $case windows.rst] 2>@1
    } output]
    list $status $output
}

# Check each window and coefficient in the printed table
proc expect {label case count rows} {
    lassign [run $case $count] status output
    set problems {}
    if {$status} {
        lappend problems "failed"
    }
    foreach {reading window below above} $rows {
        set pattern "\n[string map {( \\( ) \\) + \\+} $reading]\\s+$window\\s+$below\\s+$above\n"
        if {![regexp $pattern $output]} {
            lappend problems "no row '$reading $window $below $above'"
        }
    }
    report $label $problems $output
}

proc expect_error {label case count pattern} {
    lassign [run $case $count] status output
    set problems {}
    if {!$status} {
        lappend problems "passed"
    } elseif {![string match $pattern $output]} {
        lappend problems "message does not match '$pattern'"
    }
    report $label $problems $output
}

file delete -force $cases
puts "writing cases to $cases"

# tt pad 593 to 611, slow 601.5 to 610.5, fast 591.5 to 600.5;
# VBE1 at tt 574.4 +- 4.5 x 2.4 with the offsets, slow 578.25 to 582.75, fast 556.5 to 565.5
set good_rows {
    {VREF (sel 0)}      {591.5 to 611.0}  {10.0 to 20.0}        {0.0 to 20.0}
    {VBE1 (sel 1, va)}  {556.5 to 585.2}  {-1600.0 to -1400.0}  {-1700.0 to -1500.0}
    {vb - va (sel 2)}   {-0.45 to 0.75}   {-1.0 to 0.0}         {-3.0 to -1.0}
    {va - vq2 (sel 3)}  {53.30 to 56.05}  {170.0 to 200.0}      {180.0 to 200.0}
}
write_case good
expect "windows over three corners" good 3 $good_rows

# Swap the slow and fast samples; the union must not depend on which corner holds an end
set samples [dict replace $samples slow [dict get $samples fast] fast [dict get $samples slow]]
set nominal [dict replace $nominal slow [dict get $nominal fast] fast [dict get $nominal slow]]
write_case swapped
expect "windows with slow and fast swapped" swapped 3 $good_rows

# Missing, garbled and idle runs
write_case few
expect_error "more samples expected than run" few 4 "*3 mismatch samples, expected 4*"
write_case no_sample
file delete -force [file join $cases no_sample nodes tt_temp_27_vdd_1.2_sample_2]
write_case no_sample_renumbered
file rename [file join $cases no_sample_renumbered nodes fast_temp_27_vdd_1.2_sample_3] \
    [file join $cases no_sample_renumbered nodes fast_temp_27_vdd_1.2_sample_4]
expect_error "missing sample" no_sample 3 "*tt: 2 mismatch samples*"
expect_error "sample numbers with a gap" no_sample_renumbered 3 "*fast: no sample 3*"
write_case no_hot
file delete -force [file join $cases no_hot nodes slow_temp_105_vdd_1.2]
expect_error "missing nominal run at 105 C" no_hot 3 "*slow: no nominal run at 105 C*"
write_case no_corner {tt slow}
expect_error "missing corner" no_corner 3 "*fast: 0 mismatch samples*"
write_case idle
write_run idle slow_temp_27_vdd_1.2_sample_2 {}
set channel [open [file join $cases idle nodes slow_temp_27_vdd_1.2_sample_2 post.log] w]
puts $channel "not running: |vb - va| up to 38 mV in the last 10 us"
close $channel
expect_error "sample not running" idle 3 "*is not 'name = number'*"
write_case garbled
set channel [open [file join $cases garbled nodes fast_temp_-40_vdd_1.2 post.log] a]
puts $channel "ptat_mv = 5x.2"
close $channel
expect_error "garbled figure" garbled 3 "*is not 'name = number'*"
write_case no_offset
write_run no_offset tt_temp_27_vdd_1.2_sample_1 {pad_mv 600 va_mv 574 split_mv 0.03 ptat_mv 54.9}
expect_error "sample without the pad offset" no_offset 3 "*no offset_mv*"
write_case low_supply
file rename [file join $cases low_supply nodes tt_temp_27_vdd_1.2_sample_1] \
    [file join $cases low_supply nodes tt_temp_27_vdd_1.08_sample_1]
expect_error "sample at another supply" low_supply 3 "*1.08 V*"
expect_error "sample count not a number" good three "*three*"

finish
