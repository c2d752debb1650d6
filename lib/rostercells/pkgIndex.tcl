# Tcl package index of rostercells: the rule table, the drawing helpers and
# the leaf cells. Loaded in Magic (layouts) and in tclsh (argument checks).
package ifneeded rostercells 0.1 [list apply {dir {
    source [file join $dir rules.tcl]
    source [file join $dir draw.tcl]
    foreach f [lsort [glob -nocomplain -directory [file join $dir leaf] *.tcl]] {
        source $f
    }
    package provide rostercells 0.1
}} $dir]
