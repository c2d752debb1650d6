#---------------------------------------------------------------
# library.tcl --- every library cell, then the pairs, into build/mag
#---------------------------------------------------------------
# One file of layout/library/ a family, in name order. Each size there is
# the one its schematic in cells/ states.
lappend auto_path [file join [pwd] lib]
package require rostercells

foreach f [lsort [glob -directory [file join [pwd] layout library] *.tcl]] {
    source $f
}
source [file join [pwd] layout pairs.tcl]
rostercells::pairs::run cells signoff/library/pairs.toml
quit -noprompt
