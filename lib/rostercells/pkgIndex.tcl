# Tcl package index of rostercells: the rule table, the drawing helpers, the
# leaf cells and the tilers. Loaded in Magic (layouts) and in tclsh (argument
# checks).
package ifneeded rostercells 0.1 [list apply {dir {
    source [file join $dir rules.tcl]
    source [file join $dir draw.tcl]
    foreach sub {leaf tile} {
        foreach f [lsort [glob -nocomplain -directory [file join $dir $sub] *.tcl]] {
            source $f
        }
    }
    package provide rostercells 0.1
}} $dir]
