# The ring-continuity check (lib/rostercells/check/ring.tcl) on small
# hand-written .mag fixtures in tests/fixtures/ring: a 3 x 3 um cell in a
# ring of 2 um edges and 0.4 um corners.
source [file join $t::root lib rostercells check ring.tcl]
set fx [file join $t::root tests fixtures ring]

# fixture, expected verdict (pass, fail or error), what it is
foreach {f want what} {
    ring_closed.mag           pass  "a closed ring"
    ring_no_edge.mag          fail  "one edge cell removed"
    ring_no_corner.mag        fail  "one corner removed (its edges then touch only at a point)"
    ring_gap_one_step.mag     fail  "two pieces that miss by one 5 nm grid step"
    ring_overlap.mag          pass  "a ring closed only through overlapping pieces"
    ring_rotated.mag          pass  "a ring of rotated and mirrored instances"
    ring_rotated_cut.mag      fail  "the rotated ring with one turned edge removed"
    ring_array.mag            pass  "a ring with one side placed as an array"
    ring_beside.mag           fail  "a closed ring beside the cell, not around it"
    ring_garbled_rect.mag     error "a rect line with three numbers"
    ring_missing_subcell.mag  error "a subcell with no .mag file"
    ring_no_ring.mag          error "a cell with no ring"
    ring_nothing_guarded.mag  error "a ring around nothing"
    no_such_file.mag          error "a missing file"
} {
    t::check "ring check: $what -> $want" {
        if {[catch {rostercells::check::ring [file join $fx $f] {}} res]} {
            set got error
        } else {
            set got [expr {[lsearch -index 1 $res fail] >= 0 ? "fail" : "pass"}]
        }
        t::expect_equal $got $want "verdict ($res)"
    }
}

t::check "ring check: the command line exits 1 on an open ring and 0 on a closed one" {
    set script [file join $t::root lib rostercells check ring.tcl]
    set rc [catch {exec tclsh $script [file join $fx ring_no_edge.mag]} out]
    t::expect_equal $rc 1 "exit on an open ring ($out)"
    set rc [catch {exec tclsh $script [file join $fx ring_closed.mag]} out]
    t::expect_equal $rc 0 "exit on a closed ring ($out)"
}

t::check "ring check: --all fails on a folder with no ringed cell" {
    set empty [file join $t::root build test ring_empty]
    file mkdir $empty
    set rc [catch {exec tclsh [file join $t::root lib rostercells check ring.tcl] --all $empty} out]
    t::expect_equal $rc 1 "exit ($out)"
}
