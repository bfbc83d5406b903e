# trema_mux schematic

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/trema_mux.tcl OUT.sch"
    exit 2
}
source [file join [file dirname [file normalize [info script]]] schematic_writer.tcl]
set reason_offset {-50 90}
set pitch 260

# Place a row of devices, one column each
proc row {y devices} {
    global pitch
    set x 200
    foreach device $devices {
        mos {*}[linsert $device 2 $x $y]
        incr x $pitch
    }
}

# Write the header and the ports in subcircuit order
header cells/trema_mux.tcl trema_mux "Break-before-make 4:1 transmission-gate multiplexer. A channel turns off through its undelayed select\
and turns on only after the delay of its weak pull-up on 0.3 pF, over 20 ns at fast."
set row 0
foreach port {vdd vss in0 in1 in2 in3 sel0 sel1 en out} {
    set y [expr {$row * 60}]
    lappend lines "C {devices/iopin.sym} -200 $y 0 1 {name=p[incr row] lab=$port}"
    lappend lines "N -200 $y -100 $y {lab=$port}"
    lappend lines "C {devices/lab_pin.sym} -100 $y 0 1 {name=lport$row sig_type=std_logic lab=$port}"
}

# Place the select and enable inverters
lappend lines "T {Select and enable inverters} 150 -60 0 0 0.3 0.3 {}"
row 100 {
    {n Mselbn0 selb0 sel0 vss 0.5u 0.13u "plain logic inverter"}
    {p Mselbp0 selb0 sel0 vdd 1u 0.13u "twice nmos to balance edges"}
    {n Mselbn1 selb1 sel1 vss 0.5u 0.13u "plain logic inverter"}
    {p Mselbp1 selb1 sel1 vdd 1u 0.13u "twice nmos to balance edges"}
    {n Menbn enb en vss 0.5u 0.13u "plain logic inverter"}
    {p Menbp enb en vdd 1u 0.13u "twice nmos to balance edges"}
}

# Place one row a channel with its decode, fast select, turn-on delay, gate and switch
set selects {{} {selb1 sel0} {sel1 selb0} {sel1 sel0}}
for {set channel 0} {$channel < 4} {incr channel} {
    set c $channel
    set y [expr {450 + $channel * 350}]
    lappend lines "T {Channel $c: decode, fast select, turn-on delay, gate and switch} 150 [expr {$y - 110}] 0 0 0.3 0.3 {}"
    if {$channel == 0} {
        set decode {
            {n Mdecna0 dec0 enb vss 1u 0.13u "stays on while en is low"}
            {n Mdecnb0 dec0 selb1 deca0 1u 0.13u "two high stack"}
            {n Mdecnc0 deca0 selb0 vss 1u 0.13u "two high stack"}
            {p Mdecpa0 decb0 enb vdd 1u 0.13u "series pull-up"}
            {p Mdecpb0 dec0 selb1 decb0 1u 0.13u "parallel pair under enb"}
            {p Mdecpc0 dec0 selb0 decb0 1u 0.13u "parallel pair under enb"}
        }
    } else {
        lassign [lindex $selects $channel] high low
        set decode [list \
            [list n Mdecna$c dec$c en deca$c 1u 0.13u "three high stack"] \
            [list n Mdecnb$c deca$c $high decb$c 1u 0.13u "three high stack"] \
            [list n Mdecnc$c decb$c $low vss 1u 0.13u "three high stack"] \
            [list p Mdecpa$c dec$c en vdd 0.5u 0.13u "parallel pull-up"] \
            [list p Mdecpb$c dec$c $high vdd 0.5u 0.13u "parallel pull-up"] \
            [list p Mdecpc$c dec$c $low vdd 0.5u 0.13u "parallel pull-up"]]
    }
    row $y [concat $decode [list \
        [list n Mfastn$c fast$c dec$c vss 0.5u 0.13u "undelayed select"] \
        [list p Mfastp$c fast$c dec$c vdd 1u 0.13u "twice nmos"] \
        [list n Mslown$c slow$c dec$c vss 0.5u 10u "weak reset"] \
        [list p Mslowpa$c slowm$c dec$c vdd 0.5u 10u "weak pull-up in two"] \
        [list p Mslowpb$c slow$c dec$c slowm$c 0.5u 10u "sets the on delay"] \
        [list n Mgaten$c gateb$c fast$c gatem$c 1u 0.13u "nand of fast"] \
        [list n Mgatem$c gatem$c slow$c vss 1u 0.13u "and slow"] \
        [list p Mgatepa$c gateb$c fast$c vdd 0.5u 0.13u "parallel pull-up"] \
        [list p Mgatepb$c gateb$c slow$c vdd 0.5u 0.13u "parallel pull-up"] \
        [list n Mdrvn$c gate$c gateb$c vss 0.5u 0.13u "drives one small nmos"] \
        [list p Mdrvp$c gate$c gateb$c vdd 1u 0.13u "twice nmos"] \
        [list p Mpassp$c out gateb$c in$c 1u 0.13u "carries the upper\ninputs, leaks pA off"] \
        [list n Mpassn$c out gate$c in$c 0.3u 0.13u "small, helps at 0.37 V;\noff, its gate sits 0.37 V\nor more below both ends"]]]

    # Add the delay capacitor at the end of the row
    set x [expr {200 + 19 * $pitch}]
    lappend lines "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=Cslow$c model=cap_cmim spiceprefix=X w=14u l=14u m=1}"
    lappend lines "C {devices/lab_pin.sym} $x [expr {$y - 30}] 1 0 {name=lCslow$c.t sig_type=std_logic lab=slow$c}"
    lappend lines "C {devices/lab_pin.sym} $x [expr {$y + 30}] 3 0 {name=lCslow$c.b sig_type=std_logic lab=vss}"
    lappend lines "T {0.3 pF gives over\n20 ns at fast} [expr {$x - 50}] [expr {$y + 90}] 0 0 0.2 0.2 {layer=8}"
}

write_schematic cells/trema_mux.tcl [lindex $argv 0]
