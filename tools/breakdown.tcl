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
set groups {
    hbt       {{trema_core name {XQ1 XQ2 XQD}}}
    pair      {{trema_core name {XM1 XM2 XMD1 XMD2}}}
    load      {{trema_amp name {XM3 XM4}}}
    mirror    {{trema_mirror name {XMA XMB XMR XMI}}}
    resistors {{trema_core model {rppd}}}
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
        if {$kind eq "model" && $model in $values} {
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
        if {$model in $plain_models} {
            lappend output {*}$physical
            continue
        }
        if {$model ni $mismatch_models} {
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
                lappend found [expr {$kind eq "name" ? [base_name $name] : $model}]
            }
            foreach value $values {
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
}

try {
    main $argv
} on error message {
    puts stderr "Error: $message"
    exit 1
}
