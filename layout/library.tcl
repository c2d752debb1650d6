# Builds the library's leaf cells and tiled examples at their library sizes
# into build/mag. Run by `make layout` in Magic (batch). Each family's cells
# are drawn by one file of layout/library/, in name order; each size there is
# the one its schematic in cells/ states.
lappend auto_path [file join [pwd] lib]
package require rostercells

foreach f [lsort [glob -directory [file join [pwd] layout library] *.tcl]] {
    source $f
}
quit -noprompt
