#---------------------------------------------------------------
# test_ring_check.tcl --- ring check on hand-written ring layouts
#---------------------------------------------------------------
source [file join $t::root lib rostercells check ring.tcl]
set fx     [file join $t::root tests cases ring]
set script [file join $t::root lib rostercells check ring.tcl]

# Cases are a 3 x 3 um cell in a ring of 2 um edges and 0.4 um corners.
# Pieces named guard_*_t, _tv and _nt carry taps only, so their metal rule
# always fails and those cases are judged on their tap rules (taps); the
# _m and _ma pieces carry li, and those cases are judged whole (all).

# Verdict and text, or error and message
proc ring_outcome {path rules} {
    if {[catch {rostercells::check::ring $path {}} results]} { return [list error $results] }
    set top   [file rootname [file tail $path]]
    set bad   0
    set texts {}
    foreach result $results {
        lassign $result parent rule verdict text
        if {$rules eq "taps" && $rule eq "metal"} {
            if {$verdict ne "fail" || ![string match "*has no metal*" $text]} {
                error "metal rule of tap-only pieces: $verdict $text"
            }
            continue
        }
        if {$verdict ne "pass"} { set bad 1 }
        if {$parent ne $top} { set text "in $parent: $text" }
        lappend texts $text
    }
    return [list [expr {$bad ? "fail" : "pass"}] [join $texts {; }]]
}

# Case, rules judged, verdict, text, what it is
set cases {
    ring_closed.mag               taps pass  {p ring closed}            "a closed ring"
    ring_no_edge.mag              taps fail  {p ring open}              "one edge cell removed"
    ring_no_corner.mag            taps fail  {p ring open}              "one corner removed (its edges then touch only at a point)"
    ring_gap_one_step.mag         taps fail  {p ring open}              "two pieces that miss by one 5 nm grid step"
    ring_overlap.mag              taps pass  {p ring closed}            "a ring closed only through overlapping pieces"
    ring_rotated.mag              taps pass  {p ring closed}            "a ring of rotated and mirrored instances"
    ring_rotated_cut.mag          taps fail  {p ring open}              "the rotated ring with one turned edge removed"
    ring_array.mag                taps pass  {p ring closed}            "a ring with one side placed as an array"
    ring_beside.mag               taps fail  {p ring open}              "a closed ring beside the cell, not around it"
    ring_garbled_rect.mag         all  error {expected 4 numbers}       "a rect line with three numbers"
    ring_missing_subcell.mag      all  error {no .mag file for subcell guard_edge_gone} "a ring piece with no .mag file"
    ring_no_ring.mag              all  error {no ring}                  "a cell with no ring"
    ring_nothing_guarded.mag      all  error {ring around nothing}      "a ring around nothing"
    no_such_file.mag              all  error {cannot read}              "a missing file"

    ring_unknown_layer.mag        all  error {unknown layer nolayer}    "a layer the kit does not have, in the guarded cell"
    ring_label_nolayer.mag        all  error {unknown layer nolayer}    "a label on a layer the kit does not have"
    ring_alias_several.mag        all  error {stands for several types} "an aliases-section name for several types (allm1)"
    ring_alias.mag                all  pass  {p ring joined in metal to VSS} "pieces, straps and labels drawn with kit aliases (mvptap, mvptapc, li, m1, mcon)"
    ring_nokit.mag                all  error {no tech file for nokit}   "a cell of a kit with no tech file"
    ring_self.mag                 all  error {ring_self uses itself}    "a cell that places itself"
    ring_loop.mag                 all  error {loop: loop_a -> loop_b -> loop_a} "two cells that place each other"
    ring_guarded_missing.mag      all  error {no .mag file for subcell core_gone} "a guarded cell with no .mag file"
    ring_transform_scaled.mag     all  error {illegal transform}        "a piece placed with transform 2 0 0 0 1 0"
    ring_transform_shear.mag      all  error {illegal transform}        "a piece placed with a shear, 1 1 0 0 1 0"
    ring_array_reversed.mag       taps pass  {p ring closed}            "sides placed as arrays with indices high to low, one turned"
    ring_array_reversed_short.mag taps fail  {p ring open}              "the same with the bottom array one element short"
    ring_wrapped.mag              all  pass  {p ring joined in metal to VSS} "ring pieces inside a subcell named moat"
    ring_wrapped_twice.mag        all  pass  {p ring joined in metal to VSS} "ring pieces two subcells down (moat_outer, moat)"
    ring_own_taps.mag             taps fail  {p ring (open|crosses)}    "an open ring whose gap the guarded cell's own tap fills"
    ring_own_taps_inside.mag      taps pass  {p ring closed}            "a closed ring around a cell with p and n taps across its centre"
    ring_depth_closed.mag         taps pass  {p ring closed.*in inner_closed: n ring closed} "a closed p ring around a cell with a closed n ring"
    ring_depth_open.mag           taps fail  {p ring closed.*in inner_open: n ring open} "a closed p ring around a cell whose n ring is open"
    ring_unlabelled.mag           all  fail  {p ring has no label}      "ring metal with no label and no strap"
    ring_port_unjoined.mag        all  fail  {p ring not joined in metal to its net VSS} "ring labelled VSS, the guarded VSS port not strapped"
    ring_strapped.mag             all  pass  {p ring joined in metal to VSS} "ring strapped to the guarded VSS port and labelled"
    ring_port_not_copied.mag      all  fail  {port of core_0 VSS}       "ring labelled VSS, the guarded VSS port neither strapped nor repeated as a label"
    ring_strapped_not_copied.mag  all  pass  {p ring joined in metal to VSS} "the same strapped"
    ring_two_names.mag            all  fail  {p ring metal shorts GND and VSS} "ring labelled GND and strapped to the VSS port"
    ring_gap_5nm.mag              all  fail  {p ring open}              "a 5 nm gap between two strapped pieces"
    ring_butt_0nm.mag             all  pass  {p ring closed}            "the same pieces butted at 0 nm"
}
foreach {f rules want pattern what} $cases {
    t::check "ring check: $what -> $want" {
        lassign [ring_outcome [file join $fx $f] $rules] got text
        t::expect_equal $got $want "verdict ($text)"
        t::expect_match $pattern $text "text"
    }
}

# Whole guarded box and concentric rings
foreach {f want pattern what} {
    ring_too_small.mag          fail {p ring crosses the guarded box}        "a ring smaller than the cell it guards"
    ring_double_closed.mag      pass {p ring 1 of 2 closed.*p ring 2 of 2 closed} "two closed p rings placed in one cell"
    ring_double_outer_open.mag  fail {p ring . of 2 open}                    "a closed inner and an open outer p ring in one cell"
} {
    t::check "ring check: $what -> $want" {
        lassign [ring_outcome [file join $fx $f] taps] got text
        t::expect_equal $got $want "verdict ($text)"
        t::expect_match $pattern $text "text"
    }
}

# Command line
t::check "ring check: the command line exits 1 on an open ring and 0 on a strapped closed one" {
    set rc [catch {exec tclsh $script [file join $fx ring_no_edge.mag]} out]
    t::expect_equal $rc 1 "exit on an open ring ($out)"
    set rc [catch {exec tclsh $script [file join $fx ring_strapped.mag]} out]
    t::expect_equal $rc 0 "exit on a closed ring ($out)"
    t::expect_match {^pass ring_strapped: p ring closed} $out "line"
}
t::check "ring check: a PDK_ROOT without the kit's tech file fails" {
    set empty [file join $t::root build test ring_no_pdk]
    file mkdir $empty
    set rc [catch {exec env PDK_ROOT=$empty tclsh $script [file join $fx ring_strapped.mag]} out]
    t::expect_equal $rc 1 "exit ($out)"
    t::expect_match {no tech file for sky130A} $out "line"
}
t::check "ring check: --all fails on a folder with no ringed cell" {
    set empty [file join $t::root build test ring_empty]
    file mkdir $empty
    set rc [catch {exec tclsh $script --all $empty} out]
    t::expect_equal $rc 1 "exit ($out)"
}
t::check "ring check: --all checks a wrapped ring in its parent and fails an unplaced wrapper" {
    set dir [file join $t::root build test ring_all]
    file delete -force $dir
    file mkdir $dir
    foreach f {core_vss guard_edge_m guard_edge_mv guard_corner_m moat ring_wrapped} {
        file copy [file join $fx $f.mag] $dir
    }
    set rc [catch {exec tclsh $script --all $dir} out]
    t::expect_equal $rc 0 "exit ($out)"
    t::expect_equal [llength [split $out \n]] 1 "lines ($out)"
    t::expect_match {^pass ring_wrapped: } $out "line"
    file copy [file join $fx moat_outer.mag] $dir
    set rc [catch {exec tclsh $script --all $dir} out]
    t::expect_equal $rc 1 "exit ($out)"
    t::expect_match {fail moat_outer: ring around nothing} $out "lines"
}
