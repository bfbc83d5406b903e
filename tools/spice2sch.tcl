# SPICE device list to xschem schematic

# Map each model to its symbol, node count and parameters
set devices {
    sg13_lv_nmos {symbol sg13g2_pr/sg13_lv_nmos.sym nodes 4 params {w l ng m}}
    sg13_lv_pmos {symbol sg13g2_pr/sg13_lv_pmos.sym nodes 4 params {w l ng m}}
    rppd         {symbol sg13g2_pr/rppd.sym         nodes 3 params {w l m b}}
    cap_cmim     {symbol sg13g2_pr/cap_cmim.sym     nodes 2 params {w l m}}
    cparasitic   {symbol sg13g2_pr/cap_cpara.sym    nodes 2 params {C}}
    npn13G2      {symbol sg13g2_pr/npn13G2.sym      nodes 4 params {Nx selft}}
}

# Reserve room for the symbol texts left and right of the origin.
# The rppd resistance and cap_cmim capacitance formulas are long, so they get wide margins.
set textMargins {
    sg13_lv_nmos {40 160}
    sg13_lv_pmos {40 160}
    rppd         {40 680}
    cap_cmim     {320 120}
    cparasitic   {40 120}
    npn13G2      {40 160}
}

# The kit's npn13G2 format drops selft, so each instance carries its own format.
set npnFormat {@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft}

# Set the layout (schematic units)
set columns 4
set gridLeft 260
set gridTop 0
set gap 80
set portPitch 30
set labelCharWidth 14
set reasonCharWidth 7
set reasonLineHeight 13
set reasonWrap 44

# Report an error with its line and stop
proc fail {message {lineNumber {}} {text {}}} {
    global inputFile
    if {$lineNumber ne {}} {
        puts stderr "spice2sch: $inputFile:$lineNumber: $message"
        puts stderr "  $text"
    } else {
        puts stderr "spice2sch: $message"
    }
    exit 1
}

# Escape text for an xschem brace field
proc escape {text} {
    string map {\\ \\\\ \{ \\\{ \} \\\}} $text
}

# Read pin centres from a symbol, in netlist order
proc readPins {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pins {}
    set index 0
    foreach line $lines {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            continue
        }
        set order [incr index]
        regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> order
        lappend pins [list $order $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    # Follow sim_pinnumber where the symbol gives it, as xschem does (lsort is stable)
    set result {}
    foreach pin [lsort -integer -index 0 $pins] {
        lappend result [lrange $pin 1 3]
    }
    if {[llength $result] == 0} {
        fail "no pins found in $path"
    }
    return $result
}

# Format a coordinate without a trailing .0
proc coordinate {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

# Round up to the 10 unit grid
proc snap {value} {
    expr {int(ceil($value / 10.0)) * 10}
}

# Wrap a reason into lines of about the given width
proc wrap {text width} {
    set lines {}
    set current {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$current ne {} && [string length "$current $word"] > $width} {
            lappend lines $current
            set current $word
        } elseif {$current eq {}} {
            set current $word
        } else {
            append current " $word"
        }
    }
    if {$current ne {}} {
        lappend lines $current
    }
    join $lines \n
}

# Check arguments and kit
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh spice2sch.tcl IN.cir OUT.sch"
    exit 2
}
lassign $argv inputFile outputFile

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# Ignore PDK from the environment because the device table only holds SG13G2 models.
set symbolRoot [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]

# Read the device list
if {[catch {open $inputFile r} channel]} {
    fail "cannot read $inputFile"
}
set rawLines [split [read $channel] \n]
close $channel

# Parse it line by line
set subcktName {}
set ports {}
set instances {}
set names {}
set state before
set lineNumber 0
foreach text $rawLines {
    incr lineNumber
    set trimmed [string trim $text]

    if {$trimmed eq {} || [string index $trimmed 0] eq "*"} {
        continue
    }

    if {[string index $trimmed 0] eq "+"} {
        if {$state ne "header"} {
            fail "continuation line outside the .subckt line" $lineNumber $text
        }
        lappend ports {*}[regexp -all -inline {\S+} [string range $trimmed 1 end]]
        continue
    }
    if {$state eq "header"} {
        set state body
    }

    if {$state eq "after"} {
        fail "line after .ends" $lineNumber $text
    }

    set semicolon [string first ";" $trimmed]
    if {$semicolon >= 0} {
        set code [string trim [string range $trimmed 0 $semicolon-1]]
        set reason [string trim [string range $trimmed $semicolon+1 end]]
    } else {
        set code $trimmed
        set reason {}
    }
    set tokens [regexp -all -inline {\S+} $code]
    set first [string tolower [lindex $tokens 0]]

    if {$first eq ".subckt"} {
        if {$state ne "before" || [llength $tokens] < 2} {
            fail "unexpected .subckt" $lineNumber $text
        }
        set subcktName [lindex $tokens 1]
        set ports [lrange $tokens 2 end]
        set state header
        continue
    }
    if {$state eq "before"} {
        fail "expected .subckt" $lineNumber $text
    }
    if {$first eq ".ends"} {
        if {[llength $tokens] > 2 || ([llength $tokens] == 2 && [lindex $tokens 1] ne $subcktName)} {
            fail ".ends does not match .subckt $subcktName" $lineNumber $text
        }
        set state after
        continue
    }

    if {[string index $first 0] eq "."} {
        fail "unsupported control line" $lineNumber $text
    }

    # Check instance name
    set instance [lindex $tokens 0]
    if {![regexp {^X([A-Za-z][A-Za-z0-9_]*(?:\[\d+:\d+\])?)$} $instance -> name]} {
        fail "not a kit device instance (X name expected)" $lineNumber $text
    }
    if {[dict exists $names $name]} {
        fail "duplicate instance $instance" $lineNumber $text
    }
    dict set names $name 1
    if {$semicolon < 0} {
        fail "no ; before the reason" $lineNumber $text
    }

    # Split nodes, model and parameters
    set modelIndex -1
    for {set index 1} {$index < [llength $tokens]} {incr index} {
        if {[string first "=" [lindex $tokens $index]] >= 0} {
            break
        }
        set modelIndex $index
    }
    if {$modelIndex < 1} {
        fail "no model" $lineNumber $text
    }
    set model [lindex $tokens $modelIndex]
    if {![dict exists $devices $model]} {
        fail "unknown model $model" $lineNumber $text
    }
    set device [dict get $devices $model]
    set nodes [lrange $tokens 1 $modelIndex-1]
    if {[llength $nodes] != [dict get $device nodes]} {
        fail "$model needs [dict get $device nodes] nodes" $lineNumber $text
    }
    foreach node $nodes {
        if {![regexp {^[A-Za-z0-9_!]+$} $node]} {
            fail "unsupported node name $node" $lineNumber $text
        }
    }

    # Check parameters
    set params {}
    foreach token [lrange $tokens $modelIndex+1 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^\s\{\}\"\\;=]+)$} $token -> key value]} {
            fail "bad parameter $token" $lineNumber $text
        }
        if {[dict exists $params $key]} {
            fail "parameter $key given twice" $lineNumber $text
        }
        dict set params $key $value
    }
    foreach key [dict get $device params] {
        if {![dict exists $params $key]} {
            fail "parameter $key missing" $lineNumber $text
        }
    }
    foreach key [dict keys $params] {
        if {$key ni [dict get $device params]} {
            fail "parameter $key not allowed for $model" $lineNumber $text
        }
    }
    if {[dict exists $params m] && [dict get $params m] ne "1"} {
        fail "m must be 1 (use a vector instance or more devices)" $lineNumber $text
    }

    lappend instances [dict create name $name model $model nodes $nodes params $params reason $reason]
}

# Check the list as a whole
if {$state eq "before"} {
    fail "no .subckt in $inputFile"
}
if {$state ne "after"} {
    fail "missing .ends in $inputFile"
}
if {[llength $ports] == 0} {
    fail ".subckt $subcktName has no ports"
}
if {[llength [lsort -unique $ports]] != [llength $ports]} {
    fail ".subckt $subcktName repeats a port"
}
foreach port $ports {
    if {![regexp {^[A-Za-z0-9_!]+$} $port]} {
        fail "unsupported port name $port"
    }
}
if {[llength $instances] == 0} {
    fail ".subckt $subcktName has no devices"
}

# Read symbol pins once
set pinCache {}
foreach model [dict keys $devices] {
    set symbol [dict get $devices $model symbol]
    set path [file join $symbolRoot $symbol]
    if {![file readable $path]} {
        fail "cannot read symbol $path"
    }
    dict set pinCache $model [readPins $path]
}

# Write the header
set out {}
lappend out "v {xschem version=3.4.7 file_version=1.2}"
lappend out "G {}" "K {}" "V {}" "S {}" "E {}"
set note "Generated by tools/spice2sch.tcl from [file tail $inputFile]. Edit the device list and run make, not this file."
lappend out "T {[escape $note]} 0 -180 0 0 0.4 0.4 {}"

# Place ports in .subckt order
set portY $gridTop
set labelCount 0
foreach port $ports {
    incr labelCount
    lappend out "C {devices/iopin.sym} 0 $portY 0 0 {name=p$labelCount lab=$port}"
    incr portY $portPitch
}

# Size each device with its labels and reason
set placements {}
foreach instance $instances {
    set model [dict get $instance model]
    set nodes [dict get $instance nodes]
    if {$model eq "rppd"} {
        set nodes [lrange $nodes 0 end-1]
    }
    set pins [dict get $pinCache $model]
    if {[llength $pins] != [llength $nodes]} {
        fail "$model symbol has [llength $pins] pins, expected [llength $nodes]"
    }
    lassign [dict get $textMargins $model] left right
    set top 40
    set bottom 40

    # Point every label away from the body
    set labels {}
    foreach pin $pins node $nodes {
        lassign $pin pinName pinX pinY
        set reach [expr {12 + $labelCharWidth * [string length $node]}]
        if {abs($pinX) > abs($pinY)} {
            if {$pinX < 0} {
                set orientation "0 0"
                set left [expr {max($left, $reach - $pinX)}]
            } else {
                set orientation "0 1"
                set right [expr {max($right, $reach + $pinX)}]
            }
        } elseif {$pinY < 0} {
            set orientation "1 0"
            set top [expr {max($top, $reach - $pinY)}]
        } else {
            set orientation "3 0"
            set bottom [expr {max($bottom, $reach + $pinY)}]
        }
        lappend labels [list $pinX $pinY $orientation $node]
    }

    set reason [wrap [dict get $instance reason] $reasonWrap]
    set reasonY [expr {$bottom + 25}]
    if {$reason ne {}} {
        set lines [split $reason \n]
        set width 0
        foreach line $lines {
            set width [expr {max($width, $reasonCharWidth * [string length $line])}]
        }
        set right [expr {max($right, $width - $left)}]
        set bottom [expr {$reasonY + $reasonLineHeight * [llength $lines]}]
    }

    lappend placements [dict create instance $instance nodes $nodes labels $labels reason $reason \
        left $left right $right top $top bottom $bottom reasonY $reasonY]
}

# Place devices in input order, a row at a time
set rowY $gridTop
for {set first 0} {$first < [llength $placements]} {incr first $columns} {
    set row [lrange $placements $first [expr {$first + $columns - 1}]]
    set rowTop 0
    set rowBottom 0
    foreach placement $row {
        set rowTop [expr {max($rowTop, [dict get $placement top])}]
        set rowBottom [expr {max($rowBottom, [dict get $placement bottom])}]
    }
    set y [snap [expr {$rowY + $rowTop}]]
    set cursor $gridLeft

    foreach placement $row {
        set instance [dict get $placement instance]
        set model [dict get $instance model]
        set device [dict get $devices $model]
        set params [dict get $instance params]
        set left [dict get $placement left]
        set x [snap [expr {$cursor + $left}]]
        set cursor [expr {$x + [dict get $placement right] + $gap}]

        # Write the instance
        set attributes [list "name=[dict get $instance name]" "model=$model" "spiceprefix=X"]
        foreach key [dict get $device params] {
            lappend attributes "$key=[dict get $params $key]"
        }
        if {$model eq "rppd"} {
            lappend attributes "body=[lindex [dict get $instance nodes] end]"
        }
        if {$model eq "npn13G2"} {
            lappend attributes "format=\"$npnFormat\""
        }
        lappend out "C {[dict get $device symbol]} $x $y 0 0 {[join $attributes \n]}"

        # Label every pin
        foreach label [dict get $placement labels] {
            lassign $label pinX pinY orientation node
            incr labelCount
            set labelX [coordinate [expr {$x + $pinX}]]
            set labelY [coordinate [expr {$y + $pinY}]]
            lappend out "C {devices/lab_pin.sym} $labelX $labelY $orientation {name=p$labelCount sig_type=std_logic lab=$node}"
        }

        # Add the sizing reason below the device
        set reason [dict get $placement reason]
        if {$reason ne {}} {
            set reasonX [coordinate [expr {$x - $left}]]
            set reasonY [coordinate [expr {$y + [dict get $placement reasonY]}]]
            lappend out "T {[escape $reason]} $reasonX $reasonY 0 0 0.2 0.2 {layer=8}"
        }
    }

    set rowY [expr {$y + $rowBottom + $gap}]
}

# Write the schematic
if {[catch {
    set channel [open $outputFile w]
    puts $channel [join $out \n]
    close $channel
} message]} {
    fail "cannot write $outputFile: $message"
}
# Report progress
proc count {number noun} {
    expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}
}
puts "spice2sch: [file tail $inputFile] -> [file tail $outputFile] ($subcktName, [count [llength $ports] port], [count [llength $instances] device])"
