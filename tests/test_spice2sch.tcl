# spice2sch round trip test

set testDir [file normalize [file dirname [info script]]]
set script [file join [file dirname $testDir] tools spice2sch.tcl]
set caseDir [file join $testDir cases spice2sch]
set tempRoot /tmp
if {[info exists env(TMPDIR)]} {
    set tempRoot $env(TMPDIR)
}
set workDir [file join $tempRoot spice2sch_test_[pid]]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "test_spice2sch: PDK_ROOT is not set"
    exit 2
}
set env(PDK) ihp-sg13g2
set rcFile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# Prepare xschem and a clean work folder
file mkdir [file join $env(HOME) .xschem]
file delete -force $workDir
file mkdir $workDir

# Read a SPICE file as logical lines without comments
proc logicalLines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string trim [string range $line 0 $semicolon-1]]
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Collect ports and devices from a .subckt, expanding vector instances
proc readSubckt {path} {
    set ports {}
    set devices {}
    foreach line [logicalLines $path] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $tokens 1 end]
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }

        set modelIndex 0
        while {$modelIndex + 1 < [llength $tokens] && [string first "=" [lindex $tokens $modelIndex+1]] < 0} {
            incr modelIndex
        }
        set nodes [lrange $tokens 1 $modelIndex-1]
        set model [lindex $tokens $modelIndex]
        set params {}
        foreach token [lrange $tokens $modelIndex+1 end] {
            lassign [split $token =] key value
            dict set params $key $value
        }
        set params [lsort -stride 2 -index 0 $params]

        set name [string range [lindex $tokens 0] 1 end]
        set names [list $name]
        if {[regexp {^(.*)\[(\d+):(\d+)\]$} $name -> base high low]} {
            set names {}
            set step [expr {$high >= $low ? -1 : 1}]
            for {set bit $high} {$bit != $low + $step} {incr bit $step} {
                lappend names "$base\[$bit\]"
            }
        }
        foreach device $names {
            dict set devices $device [list $nodes $model $params]
        }
    }
    return [list $ports $devices]
}

# Compare a generated netlist with its device list
proc compare {inputPath netlistPath} {
    lassign [readSubckt $inputPath] wantPorts wantDevices
    lassign [readSubckt $netlistPath] gotPorts gotDevices
    set problems {}

    if {$gotPorts ne $wantPorts} {
        lappend problems "ports: want {$wantPorts}, got {$gotPorts}"
    }
    dict for {name want} $wantDevices {
        if {![dict exists $gotDevices $name]} {
            lappend problems "$name missing"
        } elseif {[dict get $gotDevices $name] ne $want} {
            lappend problems "$name: want {$want}, got {[dict get $gotDevices $name]}"
        }
    }
    foreach name [dict keys $gotDevices] {
        if {![dict exists $wantDevices $name]} {
            lappend problems "$name not in the device list"
        }
    }
    if {[dict size $wantDevices] == 0} {
        lappend problems "no devices read from the device list"
    }
    return $problems
}

# Count and print one case result
set passed 0
set failed 0
proc report {ok case message} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $case $message"
    } else {
        incr failed
        puts "FAIL $case $message"
    }
}

foreach inputPath [lsort [glob -directory $caseDir *.cir]] {
    set case [file rootname [file tail $inputPath]]
    set schematic [file join $workDir $case.sch]

    # Expect a refusal and no schematic for the fail_ cases
    if {[string match fail_* $case]} {
        set status [catch {exec tclsh $script $inputPath $schematic 2>@1} output]
        set message [lindex [split [string trim $output] \n] 0]
        if {$status == 0} {
            report 0 $case "accepted a bad device list"
        } elseif {[file exists $schematic]} {
            report 0 $case "refused but wrote $schematic"
        } else {
            report 1 $case "refused ($message)"
        }
        continue
    }

    # Generate the schematic
    if {[catch {exec tclsh $script $inputPath $schematic 2>@1} output]} {
        report 0 $case "spice2sch failed: $output"
        continue
    }
    puts "  $output"

    # Netlist it with xschem
    set netlist [file join $workDir $case.spice]
    catch {exec xschem -n -s -q -x --rcfile $rcFile \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $workDir -N $case.spice $schematic 2>@1} output
    if {![file exists $netlist]} {
        report 0 $case "xschem wrote no netlist: $output"
        continue
    }

    # Compare ports and devices
    set problems [compare $inputPath $netlist]
    foreach problem $problems {
        puts "  $problem"
    }
    set count [dict size [lindex [readSubckt $netlist] 1]]
    report [expr {[llength $problems] == 0}] $case "$count devices in the netlist"
}

# Keep the work folder only when something failed
if {$failed == 0} {
    file delete -force $workDir
} else {
    puts "work files kept in $workDir"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
