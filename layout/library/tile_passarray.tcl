#---------------------------------------------------------------
# tile_passarray.tcl --- pass arrays of the library
#---------------------------------------------------------------
# 10 um fingers at three sizes, and the LDO's size from sizing/sizes.tcl
source [file join [pwd] sizing sizes.tcl]
set counts {16 32 64}
if {$::sizes::pass_fingers ni $counts} { lappend counts $::sizes::pass_fingers }
foreach n $counts {
    rostercells::passarray::build $n $::sizes::pass_w_um
}
