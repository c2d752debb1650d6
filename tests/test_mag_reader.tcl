#---------------------------------------------------------------
# test_mag_reader.tcl --- the strict .mag and tech file reader
#---------------------------------------------------------------
source [file join $t::root lib rostercells mag.tcl]
set fx [file join $t::root tests cases mag]
set kit_tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

# Labels and scale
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

# Files it refuses
foreach {f pattern what} {
    unknown_line.mag        {unparsed line}     "an unknown line"
    no_end.mag              {no '<< end >>'}    "no << end >> line"
    swapped_rect.mag        {corners swapped}   "a rect with its corners swapped"
    no_magic_line.mag       {not 'magic'}       "no 'magic' first line"
    no_such.mag             {cannot read}       "a missing file"
    transform_scaled.mag    {illegal transform} "a transform that scales x by 2"
    transform_shear.mag     {illegal transform} "a transform that shears x"
    transform_shear_y.mag   {illegal transform} "a transform that shears y"
    no_transform.mag        {no transform line} "a use with no transform line"
} {
    t::check "mag: $what is an error" {
        if {![catch {rostercells::mag::read [file join $fx $f]} msg]} { error "read without error" }
        t::expect_match $pattern $msg "error"
    }
}
t::check "mag: a mirror about the diagonal is one of the 8 orientations" {
    set m [rostercells::mag::read [file join $fx transform_mirror_diagonal.mag]]
    t::expect_equal [dict get [lindex [dict get $m uses] 0] transform] {0 1 0 1 0 0} "transform"
}
t::check "mag: flatten stops at a cell that uses itself" {
    if {![catch {rostercells::mag::flatten [file join $fx uses_itself.mag] {metal1} {}} msg]} {
        error "flattened without error"
    }
    t::expect_match {loop: uses_itself -> uses_itself} $msg "error"
}

# Transforms
t::check "mag: a 90 degree turn then a shift, in both orders" {
    set turn {0 1 0 -1 0 0}
    set shift {1 0 100 0 1 0}
    t::expect_equal [rostercells::mag::apply [rostercells::mag::compose $shift $turn] {0 0 20 10}] {100 -20 110 0} "shift after turn"
    t::expect_equal [rostercells::mag::apply [rostercells::mag::compose $turn $shift] {0 0 20 10}] {0 -120 10 -100} "turn after shift"
}
t::check "mag: an array written high to low has as many elements as low to high" {
    set up   [dict create transform {1 0 0 0 1 0} array {0 3 500 0 0 0}]
    set down [dict create transform {1 0 0 0 1 0} array {3 0 500 0 0 0}]
    t::expect_equal [llength [rostercells::mag::use_transforms $down]] 4 "elements of 3 0"
    t::expect_equal [rostercells::mag::use_transforms $down] [rostercells::mag::use_transforms $up] "transforms"
}

# Arrays against Magic itself
# Run here: load array_reversed, select top cell, expand, flatten
# array_flat, save; then load each transform_*.mag. Magic 8.3 placed
# element k of `array 3 0 50 ...` at k * 50 in the child's frame before the
# use's transform, and refused the three bad transforms with "Malformed or
# illegal transform line".
set magic_out [file join $t::root build test array_flat.mag]
file delete $magic_out
set magic_log [t::magic_batch [string map [list @DIR@ $fx @OUT@ $magic_out] {
cd @DIR@
load array_reversed
select top cell
expand
flatten array_flat
load array_flat
save @OUT@
foreach c {transform_scaled transform_shear transform_shear_y transform_mirror_diagonal} {
    puts "LOAD $c"
    load $c
}
}]]
t::check "mag: reversed and turned arrays land where Magic puts them" {
    set magic [dict get [rostercells::mag::read $magic_out] paint mvpsubdiff]
    set ours [rostercells::mag::flatten [file join $fx array_reversed.mag] {mvpsubdiff} {}]
    t::expect_equal [llength $ours] 19 "elements"
    t::expect_equal [lsort $ours] [lsort $magic] "rectangles"
}
foreach {c refused} {
    transform_scaled          1
    transform_shear           1
    transform_shear_y         1
    transform_mirror_diagonal 0
} {
    t::check "mag: Magic [expr {$refused ? "refuses" : "reads"}] $c, as the reader does" {
        if {![regexp "LOAD $c\n(.*?)(LOAD|\$)" $magic_log -> part]} { error "no Magic output for $c" }
        t::expect_equal [regexp {illegal "transform"} $part] $refused "Magic refused"
        t::expect_equal [catch {rostercells::mag::read [file join $fx $c.mag]}] $refused "reader refused"
    }
}

# Tech file
t::check "mag: the kit's tech file names types, aliases and metal" {
    set t [rostercells::mag::tech $kit_tech]
    foreach {name type} {li locali mcon viali ptap psubdiff mvptapc mvpsubdiffcont m1 metal1 psub pwell} {
        t::expect_equal [dict get $t type $name] $type "type of $name"
    }
    t::expect_equal [dict exists $t several allm1] 1 "allm1 stands for several types"
    t::expect_equal [dict get $t residues mvpsubdiffcont] {mvpsubdiff locali} "residues of mvpsubdiffcont"
    set li {}
    foreach g [dict get $t connect] { if {"locali" in $g} { set li $g } }
    foreach type {viali mvpsubdiffcont} {
        if {$type ni $li} { error "$type does not connect to locali" }
    }
    if {"mvpsubdiff" in $li} { error "a tap's diffusion connects to locali" }
}
t::check "mag: a missing tech file is an error" {
    if {![catch {rostercells::mag::tech [file join $fx nokit.tech]} msg]} { error "read without error" }
    t::expect_match {cannot read tech file} $msg "error"
}
