# Datasheet plots

package require Tcl 8.6

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/plots.tcl SPEC_DIR WORK_DIR OUT_DIR"
    puts stderr "  SPEC_DIR  the spec folder of a signoff run of signoff/trema.toml"
    exit 2
}
lassign $argv spec_dir work_dir out_dir
set corners {tt slow fast}

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

proc read_table {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path: a row of [llength $fields] fields under a header of [llength $header]"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows"
    }
    list $header $rows
}

proc column {header name path} {
    set position [lsearch -exact $header $name]
    if {$position < 0} {
        fail "$path: no column $name"
    }
    return $position
}

proc write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc run_gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    exec gnuplot $script
}

# Write one data file a corner from two columns of a bench's table
# The command maps the two values of a row to the plotted pair.
proc corner_series {bench file x_name y_name style command} {
    global corners spec_dir work_dir
    set series {}
    foreach corner $corners {
        set path [file join $spec_dir $bench ${corner}_vdd_1.08 $file]
        lassign [read_table $path] header rows
        set x_column [column $header $x_name $path]
        set y_column [column $header $y_name $path]
        set lines [lmap row $rows {
            {*}$command [lindex $row $x_column] [lindex $row $y_column]
        }]
        set data [file join $work_dir ${bench}_$corner.dat]
        write_data $data $lines
        lappend series "'$data' using 1:2 with $style title '$corner'"
    }
    join $series {, }
}

proc in_milli {x y} {
    format "%s %s" $x [expr {1e3 * $y}]
}

proc micro_milli {x y} {
    format "%s %s" [expr {1e6 * $x}] [expr {1e3 * $y}]
}

file mkdir $work_dir $out_dir
set style {set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set grid
set key bottom right}

# Gather VREF against temperature at 1.08 V
set series [corner_series drift drift.txt temp vref linespoints in_milli]
puts "plots: VREF against temperature"
write_data [file join $work_dir drift.gp] [list $style \
    "set output '[file join $out_dir vref_temperature.png]'" \
    "set xlabel 'Temperature (C)'" "set ylabel 'VREF (mV)'" \
    "set title 'VREF at 1.08 V, code 1000, extracted core'" "set key outside right" \
    "plot $series"]
run_gnuplot [file join $work_dir drift.gp]

# Gather the mismatch samples at tt
set values {}
foreach folder [glob -nocomplain -directory [file join $spec_dir vref] tt_sample_*] {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {vref_mv = ([-+0-9.eE]+)} $text -> value]} {
        fail "$path: no vref_mv"
    }
    lappend values $value
}
if {[llength $values] != 40} {
    fail "[llength $values] mismatch samples at tt, not 40"
}
set bin 2.0
set counts [dict create]
foreach value $values {
    set centre [expr {$bin * round($value / $bin)}]
    dict incr counts $centre
}
set lines {}
foreach centre [lsort -real [dict keys $counts]] {
    lappend lines "$centre [dict get $counts $centre]"
}
write_data [file join $work_dir histogram.dat] $lines
set mean [expr {[tcl::mathop::+ {*}$values] / 40.0}]
set sum 0.0
foreach value $values {
    set sum [expr {$sum + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / 39.0)}]
puts [format "plots: 40 samples, mean %.2f mV, sigma %.2f mV" $mean $sigma]
write_data [file join $work_dir histogram.gp] [list $style \
    "set output '[file join $out_dir vref_histogram.png]'" \
    "set xlabel 'VREF (mV)'" "set ylabel 'Samples'" "set boxwidth [expr {0.9 * $bin}]" \
    "set style fill solid 0.5" "set yrange \[0:*\]" "set key top right" \
    [format "set title 'VREF of 40 mismatch samples at tt, 27 C, 1.2 V: mean %.2f mV, sigma %.2f mV'" $mean $sigma] \
    "plot '[file join $work_dir histogram.dat]' using 1:2 with boxes title '$bin mV bins'"]
run_gnuplot [file join $work_dir histogram.gp]

# Gather supply rejection against frequency at 1.08 V
set series {}
foreach corner $corners {
    set path [file join $spec_dir psrr ${corner}_vdd_1.08 psrr.txt]
    lassign [read_table $path] header rows
    set frequency [column $header frequency $path]
    set real [column $header hr $path]
    set imaginary [column $header hi $path]
    set lines {}
    foreach row $rows {
        set magnitude [expr {hypot([lindex $row $real], [lindex $row $imaginary])}]
        lappend lines "[lindex $row $frequency] [expr {-20.0 * log10($magnitude)}]"
    }
    write_data [file join $work_dir psrr_$corner.dat] $lines
    lappend series "'[file join $work_dir psrr_$corner.dat]' using 1:2 with lines title '$corner'"
}
puts "plots: supply rejection"
write_data [file join $work_dir psrr.gp] [list $style \
    "set output '[file join $out_dir psrr.png]'" "set logscale x" "set key top right" \
    "set xlabel 'Frequency (Hz)'" "set ylabel 'Supply rejection (dB)'" \
    "set title 'Supply rejection at 1.08 V, extracted core'" \
    "plot [join $series {, }]"]
run_gnuplot [file join $work_dir psrr.gp]

# Gather the start-up after a 10 us ramp to 1.08 V
set series [corner_series startup startup.txt time vref lines micro_milli]
puts "plots: start-up"
write_data [file join $work_dir startup.gp] [list $style \
    "set output '[file join $out_dir startup.png]'" \
    "set xlabel 'Time (us)'" "set ylabel 'VREF (mV)'" \
    "set title 'VREF after a 10 us supply ramp to 1.08 V from 0 s, extracted core'" \
    "plot $series"]
run_gnuplot [file join $work_dir startup.gp]

# Gather VREF against the supply during the model bench's 2 mV/us fall
set series {}
foreach corner $corners {
    set path [file join $spec_dir model $corner fall_check fall.txt]
    lassign [read_table $path] header rows
    set time [column $header time $path]
    set supply [column $header vdd $path]
    set vref [column $header vref $path]
    set lines {}
    foreach row $rows {
        if {[lindex $row $time] >= 60e-6} {
            lappend lines "[lindex $row $supply] [expr {1e3 * [lindex $row $vref]}]"
        }
    }
    write_data [file join $work_dir fall_$corner.dat] $lines
    lappend series "'[file join $work_dir fall_$corner.dat]' using 1:2 with lines title '$corner'"
}
puts "plots: VREF against a falling supply"
write_data [file join $work_dir fall.gp] [list $style \
    "set output '[file join $out_dir vref_supply.png]'" "set key top left" \
    "set xlabel 'vdd (V)'" "set ylabel 'VREF (mV)'" "set xrange \[0.6:1.32\]" "set yrange \[500:680\]" \
    "set title 'VREF while vdd falls at 2 mV/us, extracted core'" \
    "plot [join $series {, }]"]
run_gnuplot [file join $work_dir fall.gp]

puts "plots: written to $out_dir"
