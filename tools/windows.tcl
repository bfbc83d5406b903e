# Tester's node windows

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] rst_table.tcl]

set corners {tt slow fast}
set temperatures {-40 27 105}
set sigmas 4.5

# Reading, its figures in each run, and the step that its window is rounded out to
set readings {
    vref  {{VREF (sel 0)}      {pad_mv}           0.1}
    vbe1  {{VBE1 (sel 1, va)}  {va_mv offset_mv}  0.1}
    split {{vb - va (sel 2)}   {split_mv}         0.01}
    ptat  {{va - vq2 (sel 3)}  {ptat_mv}          0.01}
}

proc fail {message} {
    return -code error -errorcode {WINDOWS FAIL} $message
}

# Read one run's 'name = value' lines
proc read_figures {path} {
    if {![file isfile $path]} {
        fail "no figures file $path"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set figures {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name text]
                || ![string is double -strict $text]} {
            fail "$path: '$line' is not 'name = number'"
        }
        dict set figures $name [scan $text %g]
    }
    return $figures
}

# What the tester reads at the pad; the pad's offset cancels in a difference of two readings
proc reading {figures name path} {
    set values {}
    foreach figure [lindex [dict get $::readings $name] 1] {
        if {![dict exists $figures $figure]} {
            fail "$path: no $figure"
        }
        lappend values [dict get $figures $figure]
    }
    tcl::mathop::+ {*}$values
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $average) ** 2}]
    }
    expr {sqrt($squares / ([llength $values] - 1))}
}

# Sort the runs of one corner into samples at 27 C and nominal runs by temperature
proc corner_runs {spec corner} {
    set samples {}
    set nominal {}
    foreach folder [glob -nocomplain -types d -directory [file join $spec nodes] ${corner}_temp_*] {
        set name [file tail $folder]
        if {![regexp {^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)(?:_sample_([0-9]+))?$} \
                $name -> found temp vdd sample] || $found ne $corner} {
            continue
        }
        if {$vdd != 1.2} {
            fail "$name: run at $vdd V, the windows are taken at 1.2 V"
        }
        set path [file join $folder post.log]
        if {$sample ne ""} {
            if {$temp != 27} {
                fail "$name: mismatch sample at $temp C, the windows are taken at 27 C"
            }
            dict set samples $sample $path
        } else {
            dict set nominal [expr {double($temp)}] $path
        }
    }
    list $samples $nominal
}

# Collect each reading's samples and temperature points at every corner
proc collect {spec count} {
    set data {}
    foreach corner $::corners {
        lassign [corner_runs $spec $corner] samples nominal
        if {[dict size $samples] != $count} {
            fail "$corner: [dict size $samples] mismatch samples, expected $count"
        }
        set values {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $samples $sample]} {
                fail "$corner: no sample $sample"
            }
            set path [dict get $samples $sample]
            set figures [read_figures $path]
            foreach name [dict keys $::readings] {
                dict lappend values $name [reading $figures $name $path]
            }
        }
        dict set data $corner samples $values
        foreach temp $::temperatures {
            set key [expr {double($temp)}]
            if {![dict exists $nominal $key]} {
                fail "$corner: no nominal run at $temp C"
            }
            set path [dict get $nominal $key]
            set figures [read_figures $path]
            foreach name [dict keys $::readings] {
                dict set data $corner nominal $name $temp [reading $figures $name $path]
            }
        }
    }
    return $data
}

# Round a window outward to its step, with a little slack for binary fractions
proc outward {low high step} {
    set decimals [expr {max(0, round(-log10($step)))}]
    set low [expr {floor($low / $step + 1e-6) * $step}]
    set high [expr {ceil($high / $step - 1e-6) * $step}]
    list [format %.*f $decimals $low] [format %.*f $decimals $high]
}

# Temperature coefficients below and above 27 C in uV/C, as a range over the corners
proc coefficient_range {data name from to} {
    set slopes {}
    foreach corner $::corners {
        set points [dict get $data $corner nominal $name]
        lappend slopes [expr {1e3 * ([dict get $points $to] - [dict get $points $from]) / ($to - $from)}]
    }
    format "%.1f to %.1f" [tcl::mathfunc::min {*}$slopes] [tcl::mathfunc::max {*}$slopes]
}

proc windows {spec count target} {
    set data [collect $spec $count]

    # Spread at each corner
    set spread_rows {}
    set window_rows {}
    dict for {name entry} $::readings {
        lassign $entry label figures step
        set low Inf
        set high -Inf
        foreach corner $::corners {
            set values [dict get $data $corner samples $name]
            set average [mean $values]
            set deviation [sigma $values]
            set low [expr {min($low, $average - $::sigmas * $deviation)}]
            set high [expr {max($high, $average + $::sigmas * $deviation)}]
            lappend spread_rows [list $label $corner [format %.3f $average] [format %.3f $deviation] \
                [format %.3f [dict get $data $corner nominal $name 27]]]
        }

        # Window over the union of the corners
        lassign [outward $low $high $step] low high
        lappend window_rows [list $label "$low to $high" \
            [coefficient_range $data $name -40 27] [coefficient_range $data $name 27 105]]
    }

    set text [rst_table {Reading Corner {Mean (mV)} {Sigma (mV)} {Nominal (mV)}} $spread_rows]
    append text \n\n [rst_table [list Reading "Window at 27 C, 1.2 V (mV)" \
        "TC, -40 to 27 C (uV/C)" "TC, 27 to 105 C (uV/C)"] $window_rows]
    puts "windows: $count samples a corner, mean +- $::sigmas sigma over tt, slow and fast"
    puts $text
    if {$target ne ""} {
        file mkdir [file dirname $target]
        set channel [open $target w]
        puts $channel $text
        close $channel
        puts "windows: wrote $target"
    }
}

try {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        fail "usage: tclsh tools/windows.tcl SPEC SAMPLES \[TARGET\]"
    }
    lassign $argv spec count target
    if {![string is integer -strict $count] || $count < 2} {
        fail "sample count '$count' must be an integer of 2 or more"
    }
    windows $spec $count $target
} on error message {
    puts "Error: $message"
    exit 1
}
