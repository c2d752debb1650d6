#---------------------------------------------------------------
# test_ring_fault.tcl --- make check-rings with one ring edge removed
#---------------------------------------------------------------

# Copy of the project
set copy [file join $t::root build test ring_fault]
file delete -force $copy
file mkdir $copy
set files [exec git -C $t::root ls-files --cached --others --exclude-standard]
foreach f [lsort -unique [split $files \n]] {
    if {$f eq "" || ![file exists [file join $t::root $f]]} continue
    file mkdir [file join $copy [file dirname $f]]
    file copy [file join $t::root $f] [file join $copy $f]
}

# The copy passes first, so the failure after the patch is the patch's.
t::check "ring fault: check-rings passes on the copy without the patch" {
    set rc [catch {exec make -C $copy check-rings 2>@1} out]
    t::expect_equal $rc 0 "make check-rings ([string range $out end-300 end])"
}
t::check "ring fault: check-rings fails on ring_nmos_unit with one edge cell removed" {
    exec patch -d $copy -p1 -i [file join $t::root tests faults ring_edge_removed_library.patch]
    set rc [catch {exec make -C $copy check-rings 2>@1} out]
    t::expect_equal $rc 1 "make check-rings exit"
    t::expect_match {fail ring_nmos_unit: p ring open} $out "make check-rings output"
}
