# Shared test report

set passed 0
set failed 0

# Count a case, and show its output when it fails
proc report {label problems {detail ""}} {
    if {[llength $problems] == 0} {
        incr ::passed
        puts "pass  $label"
        return
    }
    incr ::failed
    puts "FAIL  $label: [join $problems {; }]"
    foreach line [split $detail \n] {
        if {$line ne ""} {
            puts "        | $line"
        }
    }
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
