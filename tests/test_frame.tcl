#---------------------------------------------------------------
# test_frame.tcl --- abutment boxes, frames and the spacing table
#---------------------------------------------------------------
foreach f {rules.tcl draw.tcl mag.tcl frame.tcl} {
    source [file join $t::root lib rostercells $f]
}
set fx [file join $t::root tests cases frame]
set rostercells::magdir $fx
set kit_tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set kit_deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]

proc t::must_fail {pattern body} {
    if {![catch {uplevel 1 $body} msg]} { error "no error" }
    t::expect_match $pattern $msg "error"
}

#---------------------------------------------------------------
# Reading the box
#---------------------------------------------------------------
t::check "frame: FIXED_BBOX under magscale 1 2 is in 5 nm units" {
    t::expect_equal [rostercells::abutment_box box_scaled] {-140 -140 640 390} "box"
    t::expect_equal [dict get [rostercells::cell_frame box_scaled] drawn] {0 0 500 250} "drawn"
}
t::check "frame: FIXED_BBOX without magscale is in 10 nm units" {
    t::expect_equal [rostercells::abutment_box box_plain] {-140 -140 640 390} "box"
}
t::check "frame: a cell without FIXED_BBOX has an empty box, and abutment_box fails" {
    t::expect_equal [dict get [rostercells::cell_frame no_box] box] {} "frame box"
    t::must_fail {no_box has no abutment box} { rostercells::abutment_box no_box }
}
t::check "frame: a FIXED_BBOX of 3 numbers fails" {
    t::must_fail {expected 4 numbers} { rostercells::abutment_box box_three }
}
t::check "frame: a FIXED_BBOX with its corners swapped fails" {
    t::must_fail {FIXED_BBOX with its corners swapped} { rostercells::abutment_box box_swapped }
}
t::check "frame: a cell with no .mag fails, naming the folders looked in" {
    t::must_fail {no saved .mag of no_such_cell \(looked in: .*cases/frame} { rostercells::cell_frame no_such_cell }
}
t::check "frame: a port with several labels keeps them all, first label first" {
    set f [rostercells::cell_frame ports_several]
    t::expect_equal [dict keys [dict get $f ports]] {B A} "port names"
    t::expect_equal [dict get $f ports B] {{2 metal1 0 0 500 100} {2 metal1 0 400 500 500} {2 metal1 200 100 300 400}} "B labels"
    t::expect_equal [rostercells::port_rect $f A] {1 metal2 0 0 100 500} "A"
    t::must_fail {has no port C} { rostercells::port_rect $f C }
}

#---------------------------------------------------------------
# The box a cell needs
#---------------------------------------------------------------
t::check "box: met1 grows by half of met1.3b, 140 nm" {
    t::expect_equal [rostercells::check_box box_scaled] {-140 -140 640 390} "needed"
}
t::check "box: 5 nm short on the right is caught" {
    t::must_fail {short of \{-140 -140 640 390\}: right by 5 nm} { rostercells::check_box box_short }
}
t::check "box: n-well grows 1000 nm, the MIM plate 740 nm and its met3 670 nm" {
    t::expect_equal [rostercells::check_box well_and_plate] {-1000 -1000 4170 2000} "needed"
}
t::check "box: a subcell's own box, turned as placed, lies inside its parent's" {
    t::expect_equal [rostercells::check_box parent_of_scaled] {-140 -140 5140 390} "needed"
}
t::check "box: a layer type with no spacing row fails" {
    t::must_fail {Magic type 'pdiff' has no abutment layers} { rostercells::needed_box lv_diffusion }
}

#---------------------------------------------------------------
# The spacing table against the kit
#---------------------------------------------------------------
t::check "spacing: two halves cover every row" {
    foreach {a b nm rule} $rostercells::rules::spacing {
        if {[rostercells::half_spacing $a] + [rostercells::half_spacing $b] < $nm} {
            error "$a $b: halves below $nm ($rule)"
        }
    }
}
t::check "spacing: every layer a Magic type holds has a row" {
    dict for {type layers} $rostercells::rules::holds { rostercells::halo $type }
}

# Statements of the tech's drc section, by the rule text they quote
proc t::quotes {path} {
    set fh [open $path r]
    set text [string map [list "\\\n" " "] [read $fh]]
    close $fh
    set out [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^drc\s*$} $line]} { set inside 1; continue }
        if {$inside && [regexp {^end\s*$} $line]} break
        if {!$inside || ![regexp {^(.*?)"[^"]*\(([^)]*)\)"} $line -> head quote]} continue
        set numbers [regexp -all -inline {\m[0-9]+\M} $head]
        if {[llength $numbers]} {
            dict lappend out [string map {" " "" * "" diff/tap difftap} $quote] [lindex $numbers end]
        }
    }
    return $out
}
# Values of the KLayout deck's rules, nm
proc t::deck {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach {- value name} [regexp -all -inline {\.(?:space|isolated|separation|width)\(([0-9.]+),[^\n]*?\.output\("([^"]+)"} $text] {
        dict set out $name [expr {round($value * 1000)}]
    }
    return $out
}
t::check "spacing: every row's value is the kit's, as Magic's tech or the deck states it" {
    set quotes [t::quotes $kit_tech]
    set deck [t::deck $kit_deck]
    set wrong {}
    foreach {a b nm rule} $rostercells::rules::spacing {
        # Whole quote, then a sum of named terms and numbers
        set extra 0
        set name $rule
        while {[regexp {^(.*)\+([0-9]+)$} $name -> name n]} { incr extra $n }
        set want {}
        set quoted [regsub -all {\m([0-9]+)x} $name {\1}]
        if {[dict exists $quotes $quoted]} {
            foreach v [lsort -unique [dict get $quotes $quoted]] { lappend want [expr {$v + $extra}] }
        } else {
            set sum $extra
            foreach term [split $name +] {
                set times 1
                regexp {^([0-9]+)x(.*)$} $term -> times term
                if {[string is integer -strict $term]} {
                    set v $term
                } elseif {[dict exists $quotes $term] && [llength [lsort -unique [dict get $quotes $term]]] == 1} {
                    set v [lindex [dict get $quotes $term] 0]
                } elseif {[dict exists $deck $term]} {
                    set v [dict get $deck $term]
                } else {
                    error "$a $b: no value for '$term' of $rule in the tech or the deck"
                }
                incr sum [expr {$times * $v}]
            }
            set want $sum
        }
        if {$nm ni $want} { lappend wrong "$a $b $nm $rule (kit: $want)" }
    }
    if {[llength $wrong]} { error [join $wrong "; "] }
}

#---------------------------------------------------------------
# Cells built in Magic
#---------------------------------------------------------------
set built [file join $t::root build test frame]
file delete -force $built
set log [t::magic_batch [string map [list @LIB@ [file join $t::root lib] @OUT@ $built] {
lappend auto_path @LIB@
package require rostercells
set rostercells::magdir @OUT@/two
rostercells::pmos_unit 2 1 2
rostercells::mim_unit 10 10
set rostercells::magdir @OUT@/lib
foreach f [lsort [glob -directory layout/library *.tcl]] { source $f }
source layout/pairs.tcl
file mkdir @OUT@/pairs
rostercells::pairs::run @OUT@/pairs @OUT@/pairs.toml
puts "BUILT [llength [glob -directory @OUT@/lib *.mag]]"
}]]

# LAYERS' paint grown by HALF, inside a frame's box
proc t::holds {frame layers half} {
    set box [dict get $frame box]
    set found 0
    foreach layer $layers {
        if {![dict exists $frame paint $layer]} continue
        foreach r [dict get $frame paint $layer] {
            incr found
            set short {}
            foreach side {left bottom right top} have $box edge $r sign {1 1 -1 -1} {
                set gap [expr {$sign * ($have - ($edge - $sign * $half))}]
                if {$gap > 0} { lappend short "$side by $gap nm" }
            }
            if {[llength $short]} {
                error "$layer {$r} grown by $half nm is not inside {$box}: [join $short {, }]"
            }
        }
    }
    if {!$found} { error "no $layers in [dict get $frame path]" }
}
set rostercells::magdir [file join $built two]
t::check "built: pmos_unit's box holds its n-well grown by half of nwell.8" {
    t::holds [rostercells::cell_frame pmos_unit] nwell 1000
}
t::check "built: mim_unit's box holds its plate grown by half of capm.2b and met3 by half of capm.11" {
    set f [rostercells::cell_frame mim_unit]
    t::holds $f mimcap 740
    t::holds $f metal3 670
}
t::check "built: pmos_unit with its box 5 nm short on the right fails" {
    set short [file join $built short]
    file mkdir $short
    set fh [open [file join $built two pmos_unit.mag] r]
    set text [read $fh]
    close $fh
    if {![regexp {\nmagscale 1 2\n} $text]} { error "pmos_unit.mag is not in 5 nm units" }
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n} $text line x0 y0 x1 y1]} {
        error "pmos_unit.mag has no FIXED_BBOX"
    }
    set fh [open [file join $short pmos_unit.mag] w]
    puts -nonewline $fh [string map [list $line "\nstring FIXED_BBOX $x0 $y0 [expr {$x1 - 1}] $y1\n"] $text]
    close $fh
    set rostercells::magdir $short
    set shorted [rostercells::cell_frame pmos_unit]
    set rostercells::magdir [file join $built two]
    t::must_fail {right by 5 nm} { t::holds $shorted nwell 1000 }
    set rostercells::magdir $short
    set rc [catch {rostercells::check_box pmos_unit} msg]
    set rostercells::magdir [file join $built two]
    t::expect_equal $rc 1 "check_box ($msg)"
    t::expect_match {right by 5 nm} $msg "error"
}

#---------------------------------------------------------------
# The library and its pairs, built in Magic
#---------------------------------------------------------------
set rostercells::magdir [file join $built lib]
t::check "library: every cell carries the abutment box its layers need" {
    if {![regexp {BUILT (\d+)} $log -> n] || $n == 0} { error "Magic built no library: [string range $log end-500 end]" }
    set short {}
    foreach f [lsort [glob -directory [file join $built lib] *.mag]] {
        if {[catch {rostercells::check_box [file rootname [file tail $f]]} msg]} { lappend short $msg }
    }
    if {[llength $short]} { error [join $short "; "] }
}

proc t::text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}
t::check "library: the committed pair schematics and pairs.toml are the generator's" {
    set made [lsort [lmap f [glob -nocomplain -directory [file join $built pairs] pair_*.spice] {file tail $f}]]
    set committed [lsort [lmap f [glob -nocomplain -directory [file join $t::root cells] pair_*.spice] {file tail $f}]]
    t::expect_equal $committed $made "pair schematics in cells/"
    foreach f $made {
        if {[t::text [file join $built pairs $f]] ne [t::text [file join $t::root cells $f]]} {
            error "cells/$f differs from what layout/pairs.tcl writes"
        }
    }
    if {[t::text [file join $built pairs.toml]] ne [t::text [file join $t::root signoff library pairs.toml]]} {
        error "signoff/library/pairs.toml differs from what layout/pairs.tcl writes"
    }
}
