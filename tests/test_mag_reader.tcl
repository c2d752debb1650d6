# The strict .mag reader (lib/rostercells/mag.tcl) on small hand-written
# fixtures in tests/fixtures/mag, and its transforms.
source [file join $t::root lib rostercells mag.tcl]
set fx [file join $t::root tests fixtures mag]

t::check "mag: magscale 1 2 gives 5 nm units; a port label and its index" {
    set m [rostercells::mag::read [file join $fx scaled.mag]]
    t::expect_equal [dict get $m paint metal1] {{0 0 1000 500}} "metal1 in nm"
    set l [lindex [dict get $m labels] 0]
    t::expect_equal [list [dict get $l text] [dict get $l port] [dict get $l rect]] {A 1 {0 0 1000 500}} "label"
}
t::check "mag: an flabel (sticky, with font) and its port index" {
    set m [rostercells::mag::read [file join $fx flabel.mag]]
    set l [lindex [dict get $m labels] 0]
    t::expect_equal [list [dict get $l layer] [dict get $l text] [dict get $l port] [dict get $l rect]] {metal2 VOUT 3 {0 0 300 100}} "label"
}
foreach {f what} {
    unknown_line.mag   "an unknown line"
    no_end.mag         "no << end >> line"
    swapped_rect.mag   "a rect with its corners swapped"
    no_magic_line.mag  "no 'magic' first line"
    no_such.mag        "a missing file"
} {
    t::check "mag: $what is an error" {
        if {![catch {rostercells::mag::read [file join $fx $f]} msg]} { error "read without error" }
    }
}
t::check "mag: a 90 degree turn then a shift, in both orders" {
    set turn {0 1 0 -1 0 0}
    set shift {1 0 100 0 1 0}
    t::expect_equal [rostercells::mag::apply [rostercells::mag::compose $shift $turn] {0 0 20 10}] {100 -20 110 0} "shift after turn"
    t::expect_equal [rostercells::mag::apply [rostercells::mag::compose $turn $shift] {0 0 20 10}] {0 -120 10 -100} "turn after shift"
}
