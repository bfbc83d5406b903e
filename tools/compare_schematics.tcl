# Netlist comparison against a base revision

package require Tcl 8.6

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/compare_schematics.tcl BASE_REVISION"
    exit 2
}
set base [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build compare]
set cells {trema_core trema_mirror trema_amp trema_startup trema_buffer trema_trim trema_mux}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set setup [file join $kit netgen ihp-sg13g2_setup.tcl]
set env(PDK) ihp-sg13g2

proc fail {message} {
    puts stderr "compare_schematics: $message"
    exit 1
}

# Read ports and device lines of one subcircuit
proc readNetlist {path cell} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set logical {}
    foreach line [split [read $channel] \n] {
        if {[string index $line 0] eq "+"} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
        } else {
            lappend logical $line
        }
    }
    close $channel

    set ports {}
    set devices {}
    set nets {}
    set found 0
    foreach line $logical {
        set tokens [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $tokens 0]] {
            .subckt {
                if {[lindex $tokens 1] ne $cell} {
                    fail "$path holds .subckt [lindex $tokens 1], not $cell"
                }
                set ports [lrange $tokens 2 end]
                set found 1
            }
            x* {
                set last [lsearch -regexp $tokens {=}]
                if {$last < 3} {
                    fail "$path: no parameters in '$line'"
                }
                foreach node [lrange $tokens 1 $last-2] {
                    dict set nets $node 1
                }
                lappend devices [join $tokens]
            }
            {} - {\**} - .ends {}
            default {
                fail "$path: unexpected line '$line'"
            }
        }
    }
    if {!$found || [llength $devices] == 0} {
        fail "$path holds no devices of $cell"
    }
    foreach port $ports {
        dict set nets $port 1
    }
    list $ports [lsort $devices] [dict size $nets]
}

# Compare sorted device lines and the port order
proc compareLines {basePath newPath cell} {
    lassign [readNetlist $basePath $cell] basePorts baseDevices baseNets
    lassign [readNetlist $newPath $cell] newPorts newDevices newNets
    set problems {}
    if {$basePorts ne $newPorts} {
        lappend problems "ports differ"
    }
    foreach line $baseDevices {
        if {$line ni $newDevices} {
            lappend problems "only in base: $line"
        }
    }
    foreach line $newDevices {
        if {$line ni $baseDevices} {
            lappend problems "only in new: $line"
        }
    }
    if {[llength $baseDevices] != [llength $newDevices]} {
        lappend problems "[llength $baseDevices] against [llength $newDevices] device lines"
    }
    list [llength $newDevices] $newNets $problems
}

# Compare with netgen and read its verdict
proc compareNetgen {basePath newPath cell report} {
    global setup
    if {[catch {exec netgen -batch lvs "$basePath $cell" "$newPath $cell" $setup $report 2>@1} log]} {
        fail "netgen failed on $cell: [string range $log end-400 end]"
    }
    if {![regexp {Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices} $log -> devices1 devices2]
            || ![regexp {Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets} $log -> nets1 nets2]
            || ![regexp {Final result:\s*\n\s*([^\n]+)} $log -> verdict]} {
        fail "netgen output for $cell not understood"
    }
    set instances [regexp -all -inline {Circuit \S+ contains (\d+) device instances} $log]
    if {[llength $instances] < 4} {
        fail "netgen output for $cell not understood"
    }
    set verdict [string trim $verdict]
    if {[string match "*Property errors were found*" $log]} {
        append verdict " Property errors were found."
    }
    set match [expr {$verdict eq "Circuits match uniquely."}]
    list [lindex $instances 1] [lindex $instances 3] $devices1 $devices2 $nets1 $nets2 $verdict $match
}

# Netlist one schematic with xschem
proc netlist {schematic directory cell} {
    global kit
    file delete [file join $directory $cell.spice]
    catch {exec xschem -n -s -q -x --rcfile [file join $kit xschem xschemrc] \
        --tcl {set undo_type memory; set top_is_subckt 1} -o $directory -N $cell.spice $schematic 2>@1}
    if {![file exists [file join $directory $cell.spice]]} {
        fail "xschem wrote no netlist for $schematic"
    }
}

# Check the tools and the kit
foreach tool {git xschem netgen} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
if {![file readable $setup]} {
    fail "cannot read $setup"
}
file delete -force $work
file mkdir [file join $work base] [file join $work check] [file join $env(HOME) .xschem]
puts "compare_schematics: base [exec git -C $root rev-parse --short $base]"

# Check that both methods see a halved width in the mirror's R4 leg
set newMirror [file join $root build trema_mirror.spice]
set planted [file join $work check trema_mirror.spice]
set channel [open $newMirror r]
set text [read $channel]
close $channel
set count [regsub -line {^(XMR r4top vg nmr1 vdd sg13_lv_pmos) w=20u} $text {\1 w=10u} text]
if {$count != 1} {
    fail "cannot plant the check's width change in $newMirror"
}
set channel [open $planted w]
puts -nonewline $channel $text
close $channel
lassign [compareLines $newMirror $planted trema_mirror] -> -> problems
lassign [compareNetgen $newMirror $planted trema_mirror [file join $work check netgen.out]] -> -> -> -> -> -> verdict match
if {[llength $problems] == 0 || $match} {
    fail "a halved width went unseen (line comparison: [llength $problems] differences, netgen: $verdict)"
}
puts "compare_schematics: a halved width in trema_mirror is caught (netgen: $verdict)"

# Compare every cell
set failed 0
foreach cell $cells {
    set baseSchematic [file join $work base $cell.sch]
    if {[catch {exec git -C $root show $base:cells/$cell.sch > $baseSchematic} message]} {
        fail "cannot read cells/$cell.sch at $base: $message"
    }
    netlist $baseSchematic [file join $work base] $cell
    set basePath [file join $work base $cell.spice]
    set newPath [file join $root build $cell.spice]

    lassign [compareLines $basePath $newPath $cell] devices nets problems
    lassign [compareNetgen $basePath $newPath $cell [file join $work $cell.netgen.out]] \
        instances1 instances2 devices1 devices2 nets1 nets2 verdict match
    set lines [expr {[llength $problems] == 0 ? "equal" : "DIFFERENT"}]
    puts [format "%-14s lines: %3d devices, %2d nets, %s; netgen: %d/%d devices (%d/%d merged), %d/%d nets, %s" \
        $cell $devices $nets $lines $instances1 $instances2 $devices1 $devices2 $nets1 $nets2 $verdict]
    foreach problem [lrange $problems 0 9] {
        puts "    $problem"
    }
    if {[llength $problems] > 0 || !$match} {
        incr failed
    }
}
puts "[expr {[llength $cells] - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
