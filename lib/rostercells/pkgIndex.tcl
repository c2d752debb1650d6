#---------------------------------------------------------------
# pkgIndex.tcl --- package index of rostercells
#---------------------------------------------------------------
# Loaded in Magic for layouts and in tclsh for the checks.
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
