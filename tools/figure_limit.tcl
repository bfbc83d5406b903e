# Figure against its limit

package require Tcl 8.6

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/figure_limit.tcl FIGURES NAME MAX"
    exit 2
}
lassign $argv path name limit

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# Read the one line that gives the figure
if {![file isfile $path]} {
    fail "no figures file $path"
}
set channel [open $path r]
set lines [split [read -nonewline $channel] \n]
close $channel
set values {}
foreach line $lines {
    if {[regexp {^\s*$} $line]} {
        continue
    }
    if {![regexp {^(\S+) = (\S+)$} $line -> key value]} {
        fail "$path: '$line' is not 'name = value'"
    }
    if {$key eq $name} {
        lappend values $value
    }
}
if {[llength $values] != 1} {
    fail "$path: $name is given [llength $values] times"
}
set value [lindex $values 0]
if {![string is double -strict $value] || ![string is double -strict $limit]} {
    fail "$path: $name = $value or the limit $limit is not a number"
}

# Judge it
if {$value > $limit} {
    fail "$name = $value, above $limit"
}
puts "$name = $value, at most $limit"
