# TREMA bench library: reading simulator output and the figures common to every bench
# Sourced by benches/measure.tcl and benches/model.tcl.

package require Tcl 8.6

set split_limit 5e-3
set kick_limit 0.1
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Report outcomes: a failed check, or a circuit that is not in its working state
proc fail {message} {
    return -code error -errorcode {FIGURE FAIL} $message
}

proc idle {message} {
    return -code error -errorcode {FIGURE IDLE} $message
}

proc parse_number {text where} {
    if {![regexp $::number_pattern $text]} {
        fail "$where: '$text' is not a number"
    }
    # Scan rather than expr, which would read 010 as octal
    set value [scan $text %g]
    if {abs($value) == Inf} {
        fail "$where: '$text' is not a finite number"
    }
    return $value
}

# Read a file's lines, failing when it is missing
proc read_lines {path kind} {
    if {![file isfile $path]} {
        fail "no $kind file $path"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# Read a wrdata file with a header of names, holding at least 'least' points
proc read_columns {path names {least 2}} {
    set lines [read_lines $path data]

    # Locate the named columns
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    set positions {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            fail "$path: no column $name (header: $header)"
        }
        lappend positions $position
    }

    # Parse every point
    set columns [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line $line_number: [llength $fields] fields, header has $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            lset columns $index end+1 \
                [parse_number [lindex $fields $index] "$path line $line_number"]
        }
    }
    set count [llength [lindex $columns 0]]
    if {$count < $least} {
        fail "$path: $count points, needs at least $least"
    }

    set result {}
    foreach name $names position $positions {
        dict set result $name [lindex $columns $position]
    }
    return $result
}

# Read 'name = value' lines, as ngspice's print writes them
proc read_state {path names} {
    set state {}
    set line_number 0
    foreach line [read_lines $path state] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name text]} {
            fail "$path line $line_number: expected 'name = value'"
        }
        dict set state $name [parse_number $text "$path line $line_number"]
    }
    foreach name $names {
        if {![dict exists $state $name]} {
            fail "$path: no value for $name"
        }
    }
    return $state
}

# Require a scale that never falls; ngspice may write one time twice at a breakpoint
proc check_rising {scale name} {
    set previous [lindex $scale 0]
    foreach value [lrange $scale 1 end] {
        if {$value < $previous} {
            fail "$name is not increasing at $value"
        }
        set previous $value
    }
}

# Interpolate a column at x
proc value_at {scale values x} {
    set low 0
    set high [expr {[llength $scale] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $scale $low]
    set x1 [lindex $scale $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Check that the data covers a window with two points or more
proc cover {scale from to} {
    set first [lindex $scale 0]
    set last [lindex $scale end]
    set slack [expr {1e-9 * abs($to - $from)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        fail [format "window %.6g to %.6g s is outside the data (%.6g to %.6g s)" \
            $from $to $first $last]
    }
    set count 0
    foreach t $scale {
        if {$t >= $from - $slack && $t <= $to + $slack} {
            incr count
        }
    }
    if {$count < 2 || $to <= $from} {
        fail [format "window %.6g to %.6g s holds %d points, needs two" $from $to $count]
    }
    return [list [expr {max($from, $first)}] [expr {min($to, $last)}]]
}

# Average over a window with trapezoids
proc window_mean {scale values from to} {
    lassign [cover $scale $from $to] from to
    set t_previous $from
    set y_previous [value_at $scale $values $from]
    set area 0.0
    foreach t $scale y $values {
        if {$t <= $from || $t >= $to} {
            continue
        }
        set area [expr {$area + ($t - $t_previous) * ($y + $y_previous) / 2.0}]
        set t_previous $t
        set y_previous $y
    }
    set y_end [value_at $scale $values $to]
    set area [expr {$area + ($to - $t_previous) * ($y_end + $y_previous) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# Find the first crossing of a level
# Only segments that begin after from are searched, so a repeated search moves on.
proc crossing {scale values level direction {from -Inf}} {
    set count [llength $scale]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $scale [expr {$index - 1}]]
        if {$t0 <= $from} {
            continue
        }
        set y0 [lindex $values [expr {$index - 1}]]
        set y1 [lindex $values $index]
        if {($direction eq "up" && $y0 <= $level && $y1 > $level)
                || ($direction eq "down" && $y0 >= $level && $y1 < $level)} {
            set t1 [lindex $scale $index]
            return [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        }
    }
    return ""
}

# Find the last exit from a band
proc last_exit {scale values center half from to} {
    set last ""
    set count [llength $scale]
    set open_end [expr {$to >= [lindex $scale end]}]
    for {set index 0} {$index < $count} {incr index} {
        set t [lindex $scale $index]
        if {$t < $from || ($t >= $to && !$open_end)} {
            continue
        }
        if {abs([lindex $values $index] - $center) > $half} {
            set last $index
        }
    }
    if {$last eq ""} {
        return [list "" 1]
    }

    # Interpolate toward the band edge on the side of the last outside point
    set t0 [lindex $scale $last]
    set y0 [lindex $values $last]
    set next [expr {$last + 1}]
    if {$next >= $count || abs([lindex $values $next] - $center) > $half} {
        return [list $t0 0]
    }
    set t1 [lindex $scale $next]
    set y1 [lindex $values $next]
    set edge [expr {$y0 > $center ? $center + $half : $center - $half}]
    set t [expr {$t0 + ($t1 - $t0) * ($y0 - $edge) / ($y0 - $y1)}]
    return [list [expr {min($t, $to)}] 1]
}

# Judge the working state from the largest |vb - va| and the largest kick
proc working_judgement {split kick where} {
    if {$split < $::split_limit && $kick < $::kick_limit} {
        return ""
    }
    format "|vb - va| up to %.3g mV and kick up to %.3g V %s (limits %.3g mV, %.3g V)" \
        [expr {$split * 1e3}] $kick $where [expr {$::split_limit * 1e3}] $::kick_limit
}

# Box drift in ppm/C over the temperatures given, in any order
proc box_drift {temperatures values} {
    if {[llength $temperatures] != [llength $values] || [llength $values] < 2} {
        fail "[llength $temperatures] temperatures against [llength $values] values"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    if {$span <= 0} {
        fail "the temperatures span nothing"
    }
    expr {($high - $low) / (($high + $low) / 2.0) / $span * 1e6}
}

# Run a bench's main command and print its figures as 'name = value', then exit: 0 with figures or
# with a 'not running' line for a circuit out of its working state, 1 with an error
proc print_figures {command} {
    try {
        set figures [uplevel #0 $command]
    } trap {FIGURE IDLE} message {
        puts "not running: $message"
        exit 0
    } on error message {
        puts "Error: [lindex [split $message \n] 0]"
        exit 1
    }
    foreach {name value} $figures {
        if {$name eq "not running"} {
            puts "not running: $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
    exit 0
}
