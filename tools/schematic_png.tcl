# Schematic picture for the documents

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/schematic_png.tcl CELL.sch OUT.png WIDTH HEIGHT"
    exit 2
}
lassign $argv schematic picture width height
foreach tool {xschem xvfb-run} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "schematic_png: $tool not found (xvfb-run is in Debian's xvfb package)"
        exit 1
    }
}
if {![file readable $schematic]} {
    puts stderr "schematic_png: cannot read $schematic"
    exit 1
}
set env(PDK) ihp-sg13g2
set rcFile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
file mkdir [file join $env(HOME) .xschem]

# Draw on a light background under a virtual X server
# xschem prints PNG through its window, so it needs a display even in batch.
file delete $picture
set commands "xschem zoom_full; xschem print png [file normalize $picture] $width $height; exit"
if {[catch {exec xvfb-run -a -s "-screen 0 1600x1200x24" xschem -q --rcfile $rcFile \
        --tcl {set undo_type memory; set dark_colorscheme 0} --command $commands $schematic} message]} {
    puts stderr "schematic_png: xschem failed: $message"
    exit 1
}
if {![file exists $picture] || [file size $picture] == 0} {
    puts stderr "schematic_png: xschem wrote no $picture"
    exit 1
}
puts "schematic_png: $schematic -> $picture ([expr {[file size $picture] / 1024}] kB)"
