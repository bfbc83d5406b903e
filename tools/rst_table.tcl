# reStructuredText tables for the sweep and window tools

package require Tcl 8.6

# Write a table in reStructuredText's simple form
proc rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        lappend lines [string trimright [join [lmap width $widths cell $row {
            format "%-*s" $width $cell
        }] "  "]]
    }
    lappend lines $rule
    join $lines \n
}
