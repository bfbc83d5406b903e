# trema_trim schematic

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/trema_trim.tcl OUT.sch"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] schematic_writer.tcl]
set reason_offset {-40 80}

# Place a port pin
proc pin {label x y side} {
    global lines pins
    lappend lines "C {devices/iopin.sym} $x $y 0 [expr {$side eq "left"}] {name=p[incr pins] lab=$label}"
}

# Write the header and the ports in subcircuit order
header cells/trema_trim.tcl trema_trim "4-level binary tree of transmission gates that picks one of the 16 R4 taps onto vref.\
Every switch is a small NMOS (low supply-dependent tunnelling) beside a small PMOS (helps at low VGS).\
The switch PMOS sit in an n-well on nwell, which the macro ties to r4top, the top of the R4 string and above every tap:\
a well on vdd would couple the supply into the taps through the junctions (1.5 mV/V at 10 kHz on VREF at fast)."
set pins 0
set ports [list vdd vss]
for {set tap 0} {$tap < 16} {incr tap} {
    lappend ports tap$tap
}
lappend ports trim0 trim1 trim2 trim3 vref nwell
foreach port $ports {
    set row [lsearch $ports $port]
    if {$port eq "vref"} {
        pin vref 4600 1400 right
    } elseif {$port eq "nwell"} {
        pin nwell 4600 1300 right
        lappend lines "C {devices/lab_pin.sym} 4500 1300 0 0 {name=lnwell sig_type=std_logic lab=nwell}"
        lappend lines "N 4500 1300 4600 1300 {lab=nwell}"
    } else {
        pin $port -200 [expr {$row * 60}] left
        lappend lines "N -200 [expr {$row * 60}] -100 [expr {$row * 60}] {lab=$port}"
        lappend lines "C {devices/lab_pin.sym} -100 [expr {$row * 60}] 0 1 {name=lport$row sig_type=std_logic lab=$port}"
    }
}

# Place the bit drivers, one row a bit
lappend lines "T {Bit drivers} 200 -60 0 0 0.3 0.3 {}"
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {100 + $bit * 300}]
    mos n Minvn$bit 200 $y trimb$bit trim$bit vss 0.5u 0.5u "small, load is one inverter"
    mos p Minvp$bit 450 $y trimb$bit trim$bit vdd 1u 0.5u "twice nmos to balance edges"
    mos n Mbufn$bit 700 $y trimt$bit trimb$bit vss 1u 0.5u "drives half the gates of a level"
    mos p Mbufp$bit 950 $y trimt$bit trimb$bit vdd 2u 0.5u "twice nmos to balance edges"
}

# Place the switch levels, each merging pairs of inputs onto one node
set names {leaf twig branch root}
set pitch 200
for {set level 1} {$level <= 4} {incr level} {
    set inputs [expr {32 >> $level}]
    set bit [expr {$level - 1}]
    set x [expr {1400 + ($level - 1) * 800}]
    set spread [expr {$pitch * (1 << ($level - 1))}]
    lappend lines "T {Level $level, trim$bit} $x -60 0 0 0.3 0.3 {}"
    for {set input 0} {$input < $inputs} {incr input} {
        set node [expr {$input / 2}]
        if {$level == 1} {
            set from tap$input
        } else {
            set from node[expr {$level - 1}]_$input
        }
        set to [expr {$level == 4 ? "vref" : "node${level}_$node"}]
        if {$input % 2 == 0} {
            set onN trimb$bit
            set onP trimt$bit
        } else {
            set onN trimt$bit
            set onP trimb$bit
        }
        set y [expr {100 + round(($input + 0.5) * $spread - $pitch / 2.0)}]
        set name [lindex $names $bit]$input
        mos n M${name}n $x $y $to $onN $from 2u 0.13u ""
        mos p M${name}p [expr {$x + 250}] $y $to $onP $from 1u 0.13u "" nwell
    }
}

# Add the vref decoupling
lappend lines "C {sg13g2_pr/cap_cmim.sym} 4600 1500 0 0 {name=Cvref model=cap_cmim spiceprefix=X w=41u l=41u m=1}"
lappend lines "N 4600 1400 4600 1470 {lab=vref}"
lappend lines "C {devices/lab_pin.sym} 4600 1530 3 0 {name=lcvref sig_type=std_logic lab=vss}"
lappend lines "T {2.5 pF takes the test buffer's entry and exit\ncharge at any allowed load} 4720 1480 0 0 0.2 0.2 {layer=8}"

write_schematic cells/trema_trim.tcl [lindex $argv 0]
