# Tcl package index of rostercells: the rule table, the drawing helpers, the
# .mag reader, the leaf cells and the tilers. Loaded in Magic (layouts) and in
# tclsh (argument checks, the ring check).
package ifneeded rostercells 0.1 [list apply {dir {
    foreach f {rules.tcl draw.tcl mag.tcl frame.tcl wire.tcl} {
        source [file join $dir $f]
    }
    foreach sub {leaf tile} {
        foreach f [lsort [glob -nocomplain -directory [file join $dir $sub] *.tcl]] {
            source $f
        }
    }
    package provide rostercells 0.1
}} $dir]
