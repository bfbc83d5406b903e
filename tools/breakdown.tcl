# Mismatch group netlists

package require Tcl 8.6

# Kit devices that draw mismatch, and those that draw none
set mismatch_models {
    sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos
    npn13G2 npn13G2l npn13G2v rppd rsil rhigh cap_cmim cap_rfcmim
}
set plain_models {cparasitic}

# Groups whose mismatch is kept, each a list of {cell instances-or-model}
# Instance names are compared without their vector index, so XQ1 covers XQ1[0] to XQ1[24].
# The core's groups go by model, because its extraction numbers the devices afresh; its HBTs
# are the array with its dummy ring, and its NMOS the input pair with its dummies. The mirror
# is every PMOS of its cell, so that the series devices of each leg count with the leg.
set groups {
    hbt       {{trema_core model {npn13G2}}}
    pair      {{trema_core model {sg13_lv_nmos}}}
    load      {{trema_amp name {XM3 XM4}}}
    mirror    {{trema_mirror model {sg13_lv_pmos}}}
    resistors {{trema_core model {rppd}}}
}

# Terminals of each kind of device in the mm_ok deck, and the source whose current is read
set fixtures {
    sg13_lv_nmos {"d{k} gate 0 0" "Vs{k} bias d{k} 0"}
    sg13_hv_nmos {"d{k} gate 0 0" "Vs{k} bias d{k} 0"}
    sg13_lv_pmos {"d{k} pgate supply supply" "Vs{k} d{k} bias 0"}
    sg13_hv_pmos {"d{k} pgate supply supply" "Vs{k} d{k} bias 0"}
    npn13g2      {"c{k} base 0 0" "Vs{k} base c{k} 0"}
    npn13g2l     {"c{k} base 0 0" "Vs{k} base c{k} 0"}
    npn13g2v     {"c{k} base 0 0" "Vs{k} base c{k} 0"}
    rppd         {"r{k} 0 0" "Vs{k} one r{k} 0"}
    rsil         {"r{k} 0 0" "Vs{k} one r{k} 0"}
    rhigh        {"r{k} 0 0" "Vs{k} one r{k} 0"}
    cap_cmim     {"c{k} 0" "Vs{k} ramp c{k} 0"}
}

proc fail {message} {
    return -code error -errorcode {BREAKDOWN FAIL} $message
}

# Read a netlist as logical lines
proc read_netlist {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel

    set logical {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $logical] > 0} {
            lset logical end end+1 $line
        } else {
            lappend logical [list $line]
        }
    }
    return $logical
}

# Split an instance into name, model and parameters
proc parse_instance {physical} {
    set words {}
    foreach line $physical {
        set line [regsub {^\+} $line ""]
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    set name [lindex $words 0]
    set model ""
    foreach word $words {
        if {[string first = $word] < 0} {
            set model $word
        }
    }
    list $name $model
}

# Parameters of an instance, without its mm_ok
proc instance_parameters {physical} {
    set words {}
    foreach line $physical {
        lappend words {*}[regexp -all -inline {\S+} [regsub {^\+} $line ""]]
    }
    lsearch -all -inline -not -regexp [lsearch -all -inline $words *=*] {(?i)^mm_ok=}
}

proc model_in {model models} {
    expr {[string tolower $model] in [lmap entry $models {string tolower $entry}]}
}

proc base_name {name} {
    regsub {\[.*$} $name ""
}

# Decide whether one device keeps its mismatch
proc keeps {group cell name model} {
    global groups
    if {$group eq "all"} {
        return 1
    }
    if {$group eq "none"} {
        return 0
    }
    if {$group eq "rest"} {
        foreach other [dict keys $groups] {
            if {[keeps $other $cell $name $model]} {
                return 0
            }
        }
        return 1
    }
    foreach member [dict get $groups $group] {
        lassign $member member_cell kind values
        if {$member_cell ne $cell} {
            continue
        }
        if {$kind eq "name" && [base_name $name] in $values} {
            return 1
        }
        if {$kind eq "model" && [model_in $model $values]} {
            return 1
        }
    }
    return 0
}

# Switch off the mismatch of one instance
proc switch_off {physical} {
    set last [lindex $physical end]
    if {[regexp -nocase {\mmm_ok\s*=\s*\S+} $last]} {
        set last [regsub -nocase {\mmm_ok\s*=\s*\S+} $last mm_ok=0]
    } else {
        set joined [join $physical " "]
        if {[regexp -nocase {\mmm_ok\s*=} $joined]} {
            fail "[lindex [parse_instance $physical] 0]: mm_ok on a continuation line"
        }
        set last "$last mm_ok=0"
    }
    lset physical end $last
    return $physical
}

# Rewrite one cell for one group
proc rewrite {group cell logical counts_name} {
    global mismatch_models plain_models
    upvar $counts_name counts

    set output {}
    foreach physical $logical {
        set first [lindex $physical 0]
        if {![string match -nocase x* $first]} {
            lappend output {*}$physical
            continue
        }
        lassign [parse_instance $physical] name model
        if {[model_in $model $plain_models]} {
            lappend output {*}$physical
            continue
        }
        if {![model_in $model $mismatch_models]} {
            fail "$cell: $name uses $model, which is not a known kit device"
        }
        if {[keeps $group $cell $name $model]} {
            dict incr counts kept
            lappend output {*}$physical
        } else {
            dict incr counts off
            lappend output {*}[switch_off $physical]
        }
    }
    return $output
}

# Write a deck with each distinct device of the netlists twice, with mm_ok 1 and 0
# Devices count as distinct by their parameter values, because the kit's MOS takes another
# branch of its model text when the extraction gives it junction areas.
proc mm_ok_deck {cells path} {
    global fixtures plain_models
    set forms {}
    dict for {cell logical} $cells {
        foreach physical $logical {
            if {![string match -nocase x* [lindex $physical 0]]} {
                continue
            }
            lassign [parse_instance $physical] name model
            if {[model_in $model $plain_models]} {
                continue
            }
            set key [string tolower $model]
            if {![dict exists $fixtures $key]} {
                fail "$cell: $name uses $model, which the mm_ok deck cannot bias"
            }
            set parameters [lsort [instance_parameters $physical]]
            if {![dict exists $forms [list $model $parameters]]} {
                dict set forms [list $model $parameters] "$cell $name"
            }
        }
    }

    set lines {
        "* mm_ok: every distinct kit device of the netlists, with and without its mismatch"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch"
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch"
        ".option seed=1"
        ""
        "* gates, drains and collectors held still, resistors at 1 V, capacitors on a 1 V/us ramp"
        "Vbias bias 0 0.6"
        "Vgate gate 0 0.6"
        "Vpgate pgate 0 0.6"
        "Vsupply supply 0 1.2"
        "Vbase base 0 0.7"
        "Vone one 0 1"
        "Vramp ramp 0 PWL(0 0 1u 1)"
    }
    set measures {}
    set index 0
    dict for {form source} $forms {
        lassign $form model parameters
        lassign [dict get $fixtures [string tolower $model]] nodes sense
        incr index
        lappend lines "" "* $source: $model $parameters"
        foreach switch {1 0} {
            set k $index$switch
            lappend lines [string map [list {{k}} $k] $sense] \
                "XD$k [string map [list {{k}} $k] $nodes] $model $parameters mm_ok=$switch"
            lappend measures "meas tran if$k find i(vs$k) at=0.5u"
        }
    }
    lappend lines "" .control "tran 10n 1u" {*}$measures .endc .end

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "breakdown: $index distinct kit devices in $path"
}

proc main {arguments} {
    global groups
    if {[llength $arguments] != 2} {
        fail "usage: tclsh tools/breakdown.tcl SOURCE_DIR TARGET_DIR"
    }
    lassign $arguments source target

    # Read every netlist
    set paths [lsort [glob -nocomplain -directory $source *.spice]]
    if {[llength $paths] == 0} {
        fail "no netlists in $source"
    }
    set cells {}
    foreach path $paths {
        dict set cells [file rootname [file tail $path]] [read_netlist $path]
    }

    # Check that every name of every group matches a device
    # A renamed device would otherwise give its group a silent zero.
    dict for {group members} $groups {
        foreach member $members {
            lassign $member cell kind values
            if {![dict exists $cells $cell]} {
                fail "group $group: no netlist [file join $source $cell.spice]"
            }
            set found {}
            foreach physical [dict get $cells $cell] {
                if {![string match -nocase x* [lindex $physical 0]]} {
                    continue
                }
                lassign [parse_instance $physical] name model
                lappend found [expr {$kind eq "name" ? [base_name $name] : [string tolower $model]}]
            }
            foreach value $values {
                if {$kind eq "model"} {
                    set value [string tolower $value]
                }
                if {$value ni $found} {
                    fail "group $group: no $kind $value in $cell"
                }
            }
        }
    }

    # Write one folder a group
    foreach group [list all {*}[dict keys $groups] rest none] {
        set folder [file join $target $group]
        file mkdir $folder
        set counts {kept 0 off 0}
        dict for {cell logical} $cells {
            set lines [rewrite $group $cell $logical counts]
            set channel [open [file join $folder $cell.spice] w]
            puts $channel [join $lines \n]
            close $channel
        }
        if {$group ne "none" && [dict get $counts kept] == 0} {
            fail "group $group matches no device"
        }
        puts [format "breakdown: %-10s %5d devices keep their mismatch, %5d switched off" \
            $group [dict get $counts kept] [dict get $counts off]]
    }

    mm_ok_deck $cells [file join $target mm_ok forms.sp]
}

try {
    main $argv
} on error message {
    puts stderr "Error: $message"
    exit 1
}
