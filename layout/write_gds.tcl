# Writes build/gds/CELL.gds for every cell in build/mag. Run by `make gds` in
# Magic (batch). Magic adds the thick-oxide marker and the implants here.
set here [pwd]
addpath [file join $here build mag]
file mkdir [file join $here build gds]
set cells [lsort [glob -directory [file join $here build mag] *.mag]]
if {![llength $cells]} {
    puts stderr "write_gds: no .mag in build/mag (run make layout first)"
    quit -noprompt
}
foreach f $cells {
    set cell [file rootname [file tail $f]]
    load $cell
    gds write [file join $here build gds $cell.gds]
}
puts "write_gds: [llength $cells] cells written to build/gds"
quit -noprompt
