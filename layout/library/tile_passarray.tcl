#---------------------------------------------------------------
# tile_passarray.tcl --- pass arrays of the library
#---------------------------------------------------------------
# 10 um fingers at three sizes
foreach n {16 32 64} {
    rostercells::passarray::build $n 10
}
