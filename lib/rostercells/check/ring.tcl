#---------------------------------------------------------------
# ring.tcl --- guard ring continuity and strap check
#---------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] .. mag.tcl]

namespace eval rostercells::check {
    variable tap_types {
        p {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
        n {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
    }
    variable metal_planes {locali metal1 metal2 metal3 metal4 metal5 metali}
    variable magic_types  {space error_p error_s error_ps fence magnet rotate}
    variable bucket       1000
    variable kits
    variable cells
    variable flats
    variable boxes
    array set kits  {}
    array set cells {}
    array set flats {}
    array set boxes {}
}

#---------------------------------------------------------------
# Tech
#---------------------------------------------------------------

# Kit tech file, with metal groups
# A connect rule is a metal group when it holds a plain (not contact) type
# of a routing plane; a contact then sits in the groups of both its metals.
proc rostercells::check::kit {name} {
    variable kits
    variable metal_planes
    variable tap_types
    if {[info exists kits($name)]} { return $kits($name) }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: no tech file for $name" }
    set path [file join $::env(PDK_ROOT) $name libs.tech magic $name.tech]
    if {![file readable $path]} { error "no tech file for $name: cannot read $path" }
    set kit [rostercells::mag::tech $path]

    # Metal groups
    set groups {}
    foreach types [dict get $kit connect] {
        foreach type $types {
            if {[dict exists $kit residues $type]} continue
            if {[dict get $kit plane $type] in $metal_planes} {
                lappend groups $types
                break
            }
        }
    }
    set member [dict create]
    set index 0
    foreach types $groups {
        foreach type $types { dict lappend member $type $index }
        incr index
    }
    dict set kit member $member

    # Tap types, as the tech names them
    foreach {kind types} $tap_types {
        foreach type $types {
            if {![dict exists $kit plane $type]} { error "$path: no tap type $type" }
        }
    }
    dict set kit name $name
    set kits($name) $kit
    return $kit
}

# Type of a layer name
# Magic 8.3 read a section named allm1 as obsli1 and via1, so a name that
# stands for several types is refused.
proc rostercells::check::layer {kit name where} {
    variable magic_types
    if {[dict exists $kit type $name]} { return [dict get $kit type $name] }
    if {$name in $magic_types} { return $name }
    if {[dict exists $kit several $name]} {
        error "$where: layer $name stands for several types ([join [dict get $kit several $name] {, }]), which Magic does not read as written"
    }
    error "$where: unknown layer $name (not in the types or aliases of [dict get $kit name])"
}

#---------------------------------------------------------------
# Hierarchy
#---------------------------------------------------------------

# One cell, layers resolved
proc rostercells::check::cell {path kitname} {
    variable cells
    variable magic_types
    set key [file normalize $path]
    if {[info exists cells($key)]} { return $cells($key) }
    set mag [rostercells::mag::read $path]
    if {[dict get $mag tech] ni [list "" $kitname]} {
        error "$path: tech [dict get $mag tech], but the cell above it is $kitname"
    }
    set kit [kit $kitname]
    set paint [dict create]
    dict for {name rects} [dict get $mag paint] {
        set type [layer $kit $name $path]
        if {$type in $magic_types} continue
        dict lappend paint $type {*}$rects
    }
    set labels {}
    foreach label [dict get $mag labels] {
        dict set label type [layer $kit [dict get $label layer] "$path: label [dict get $label text]"]
        lappend labels $label
    }
    set cells($key) [dict create name [file rootname [file tail $path]] path $key kit $kitname \
        paint $paint uses [dict get $mag uses] labels $labels children {}]
    return $cells($key)
}

# Every cell below PATH, children first
proc rostercells::check::tree {path dirs} {
    if {![file readable $path]} { error "cannot read $path" }
    set kitname [dict get [rostercells::mag::read $path] tech]
    if {$kitname eq ""} { error "$path: no tech line" }
    set order {}
    walk $path $kitname $dirs {} order
    return $order
}

proc rostercells::check::walk {path kitname dirs stack orderVar} {
    variable cells
    upvar 1 $orderVar order
    set key [dict get [cell $path $kitname] path]

    # Self use and loops
    if {$key in $stack} {
        set names {}
        foreach member [list {*}[lrange $stack [lsearch $stack $key] end] $key] {
            lappend names [dict get $cells($member) name]
        }
        if {[llength $names] == 2} { error "cell [lindex $names 0] uses itself" }
        error "cells used in a loop: [join $names { -> }]"
    }
    if {$key in $order} return

    # Children
    lappend stack $key
    set children {}
    foreach use [dict get $cells($key) uses] {
        if {[catch {rostercells::mag::find [dict get $use cell] [dict get $use path] [file dirname $key] $dirs} child]} {
            error "[dict get $cells($key) name] places [dict get $use cell]: $child"
        }
        lappend children [file normalize $child]
        walk $child $kitname $dirs $stack order
    }
    dict set cells($key) children $children
    lappend order $key
}

# Guard piece, or only ring material
proc rostercells::check::material {key} {
    variable cells
    if {[string match guard_* [dict get $cells($key) name]]} { return 1 }
    set children [dict get $cells($key) children]
    if {![llength $children]} { return 0 }
    foreach child $children {
        if {![material $child]} { return 0 }
    }
    return 1
}

#---------------------------------------------------------------
# Geometry
#---------------------------------------------------------------

proc rostercells::check::transform_rects {transform rects} {
    lassign $transform a b c d e f
    set out {}
    if {$a == 1 && $e == 1} {
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            lappend out [list [expr {$x0 + $c}] [expr {$y0 + $f}] [expr {$x1 + $c}] [expr {$y1 + $f}]]
        }
        return $out
    }
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set xa [expr {$a * $x0 + $b * $y0 + $c}]
        set ya [expr {$d * $x0 + $e * $y0 + $f}]
        set xb [expr {$a * $x1 + $b * $y1 + $c}]
        set yb [expr {$d * $x1 + $e * $y1 + $f}]
        lappend out [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
    }
    return $out
}

# Flattened paint, TYPE -> rects
proc rostercells::check::flat {key} {
    variable cells
    variable flats
    if {[info exists flats($key)]} { return $flats($key) }
    set out [dict get $cells($key) paint]
    foreach use [dict get $cells($key) uses] child [dict get $cells($key) children] {
        set below [flat $child]
        foreach transform [rostercells::mag::use_transforms $use] {
            dict for {type rects} $below {
                dict lappend out $type {*}[transform_rects $transform $rects]
            }
        }
    }
    set flats($key) $out
    return $out
}

# Box of all paint below
proc rostercells::check::bbox {key} {
    variable cells
    variable boxes
    if {[info exists boxes($key)]} { return $boxes($key) }
    set rects {}
    dict for {type list} [dict get $cells($key) paint] { lappend rects {*}$list }
    foreach use [dict get $cells($key) uses] child [dict get $cells($key) children] {
        set box [bbox $child]
        if {![llength $box]} continue
        foreach transform [rostercells::mag::use_transforms $use] {
            lappend rects [rostercells::mag::apply $transform $box]
        }
    }
    set boxes($key) [union_box $rects]
    return $boxes($key)
}

proc rostercells::check::union_box {rects} {
    if {![llength $rects]} { return {} }
    lassign [lindex $rects 0] bx0 by0 bx1 by1
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 < $bx0} { set bx0 $x0 }
        if {$y0 < $by0} { set by0 $y0 }
        if {$x1 > $bx1} { set bx1 $x1 }
        if {$y1 > $by1} { set by1 $y1 }
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# Box enclosed by RECTS: 1, 0 (reaches outside), -1 (RECTS cross the box)
# The complement is joined across corners too, so two pieces that touch
# only at a corner leave the ring open.
proc rostercells::check::enclosed {rects bx0 by0 bx1 by1} {
    set xs [list $bx0 $bx1]
    set ys [list $by0 $by1]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]

    # One cell of margin all round
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Grid cells under a rectangle
    array set on {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -sorted -real -exact $xs $x0]
        set i1 [lsearch -sorted -real -exact $xs $x1]
        set j0 [lsearch -sorted -real -exact $ys $y0]
        set j1 [lsearch -sorted -real -exact $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} { set on($i,$j) 1 }
        }
    }

    # Grid cells of the box
    set bi0 [lsearch -sorted -real -exact $xs $bx0]
    set bi1 [lsearch -sorted -real -exact $xs $bx1]
    set bj0 [lsearch -sorted -real -exact $ys $by0]
    set bj1 [lsearch -sorted -real -exact $ys $by1]
    array set inbox {}
    for {set i $bi0} {$i < $bi1} {incr i} {
        for {set j $bj0} {$j < $bj1} {incr j} {
            if {[info exists on($i,$j)]} { return -1 }
            set inbox($i,$j) 1
        }
    }

    # Flood from the outside
    array set seen {0,0 1}
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lreplace $stack[set stack {}] end end]
        if {[info exists inbox($i,$j)]} { return 0 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists seen($a,$b)] || [info exists on($a,$b)]} continue
            set seen($a,$b) 1
            lappend stack [list $a $b]
        }
    }
    return 1
}

# Tap groups: lists of rects of elements that touch, joined transitively
# Concentric rings placed in one cell are judged one by one, so a closed
# inner ring cannot hide an open outer one.
proc rostercells::check::tap_groups {elements} {
    set n [llength $elements]
    set parent {}
    for {set k 0} {$k < $n} {incr k} { lappend parent $k }
    for {set a 0} {$a < $n} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            if {![touch [lindex $elements $a] [lindex $elements $b]]} continue
            set ra [root $parent $a]
            set rb [root $parent $b]
            if {$ra != $rb} { lset parent $rb $ra }
        }
    }
    set groups [dict create]
    for {set k 0} {$k < $n} {incr k} {
        dict lappend groups [root $parent $k] {*}[lindex $elements $k]
    }
    return [dict values $groups]
}

proc rostercells::check::root {parent k} {
    while {[lindex $parent $k] != $k} { set k [lindex $parent $k] }
    return $k
}

# Two rect lists that overlap or touch, corners included
proc rostercells::check::touch {rects1 rects2} {
    foreach r1 $rects1 {
        lassign $r1 ax0 ay0 ax1 ay1
        foreach r2 $rects2 {
            lassign $r2 bx0 by0 bx1 by1
            if {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1} { return 1 }
        }
    }
    return 0
}

#---------------------------------------------------------------
# Metal
#---------------------------------------------------------------

# Ring metal joined to its net: {verdict text}
# Rectangles of one metal group join when they overlap or share an edge.
# Well, substrate and diffusion join nothing here, so a ring that reaches
# its net only through them has no label on its metal.
proc rostercells::check::metal {key ringuses name} {
    variable cells
    variable bucket
    set parent $cells($key)
    set member [dict get [kit [dict get $parent kit]] member]

    # Parent flattened
    set items {}
    dict for {type rects} [dict get $parent paint] {
        if {[dict exists $member $type]} { lappend items $type 0 $rects }
    }
    set index 0
    foreach use [dict get $parent uses] child [dict get $parent children] {
        set ring [expr {$index in $ringuses}]
        incr index
        set below [flat $child]
        foreach transform [rostercells::mag::use_transforms $use] {
            dict for {type rects} $below {
                if {![dict exists $member $type]} continue
                lappend items $type $ring [transform_rects $transform $rects]
            }
        }
    }

    # Buckets by group
    array set box    {}
    array set groups {}
    array set grid   {}
    set seeds {}
    set id 0
    foreach {type ring rects} $items {
        set list [dict get $member $type]
        foreach rect $rects {
            set box($id) $rect
            set groups($id) $list
            if {$ring} { lappend seeds $id }
            lassign $rect x0 y0 x1 y1
            foreach group $list {
                for {set i [expr {$x0 / $bucket}]} {$i <= $x1 / $bucket} {incr i} {
                    for {set j [expr {$y0 / $bucket}]} {$j <= $y1 / $bucket} {incr j} {
                        lappend grid($group,$i,$j) $id
                    }
                }
            }
            incr id
        }
    }
    if {![llength $seeds]} {
        return [list fail "$name has no metal: reaches its net only through well or substrate"]
    }

    # Components of ring metal
    array set part {}
    set parts 0
    foreach seed $seeds {
        if {[info exists part($seed)]} continue
        set part($seed) $parts
        set queue [list $seed]
        while {[llength $queue]} {
            set item [lindex $queue end]
            set queue [lreplace $queue[set queue {}] end end]
            lassign $box($item) x0 y0 x1 y1
            foreach group $groups($item) {
                for {set i [expr {$x0 / $bucket}]} {$i <= $x1 / $bucket} {incr i} {
                    for {set j [expr {$y0 / $bucket}]} {$j <= $y1 / $bucket} {incr j} {
                        if {![info exists grid($group,$i,$j)]} continue
                        foreach other $grid($group,$i,$j) {
                            if {[info exists part($other)]} continue
                            lassign $box($other) ox0 oy0 ox1 oy1
                            set overlap_x [expr {min($x1,$ox1) - max($x0,$ox0)}]
                            set overlap_y [expr {min($y1,$oy1) - max($y0,$oy0)}]
                            if {$overlap_x < 0 || $overlap_y < 0 || ($overlap_x == 0 && $overlap_y == 0)} continue
                            set part($other) $parts
                            lappend queue $other
                        }
                    }
                }
            }
        }
        incr parts
    }
    if {$parts > 1} {
        return [list fail "$name metal is in $parts parts not joined in metal"]
    }

    # Labels of the parent and ports of the guarded cells
    set labels {}
    foreach label [dict get $parent labels] {
        lappend labels [dict replace $label from "label"]
    }
    set index 0
    foreach use [dict get $parent uses] child [dict get $parent children] {
        if {$index ni $ringuses} {
            foreach label [dict get $cells($child) labels] {
                if {[dict get $label port] eq ""} continue
                foreach transform [rostercells::mag::use_transforms $use] {
                    lappend labels [dict replace $label from "port of [dict get $use inst]" \
                        rect [rostercells::mag::apply $transform [dict get $label rect]]]
                }
            }
        }
        incr index
    }

    # Those on ring metal
    set on  {}
    set off {}
    foreach label $labels {
        lassign [dict get $label rect] x0 y0 x1 y1
        set hit 0
        if {[dict exists $member [dict get $label type]]} {
            foreach group [dict get $member [dict get $label type]] {
                for {set i [expr {$x0 / $bucket}]} {$i <= $x1 / $bucket && !$hit} {incr i} {
                    for {set j [expr {$y0 / $bucket}]} {$j <= $y1 / $bucket && !$hit} {incr j} {
                        if {![info exists grid($group,$i,$j)]} continue
                        foreach other $grid($group,$i,$j) {
                            if {![info exists part($other)]} continue
                            lassign $box($other) ox0 oy0 ox1 oy1
                            if {min($x1,$ox1) >= max($x0,$ox0) && min($y1,$oy1) >= max($y0,$oy0)} {
                                set hit 1
                                break
                            }
                        }
                    }
                }
            }
        }
        if {$hit} { lappend on $label } else { lappend off $label }
    }

    # A label of the parent, one net, every label and port of it
    # Ports of the guarded cells count too, so a port the parent does not
    # repeat as a label is still held to the ring's net.
    set named 0
    foreach label $on {
        if {[dict get $label from] eq "label"} { set named 1 }
    }
    if {!$named} {
        return [list fail "$name has no label: reaches its net only through well or substrate"]
    }
    set texts [lsort -unique [lmap label $on { dict get $label text }]]
    if {[llength $texts] > 1} {
        return [list fail "$name metal shorts [join $texts { and }]"]
    }
    set net [lindex $texts 0]
    foreach label $off {
        if {[dict get $label text] ne $net} continue
        lassign [dict get $label rect] x0 y0
        return [list fail "$name not joined in metal to its net $net ([dict get $label from] $net at [um $x0 $y0])"]
    }
    return [list pass "$name joined in metal to $net"]
}

proc rostercells::check::um {x y} {
    return "([format %.3f [expr {$x / 1000.0}]], [format %.3f [expr {$y / 1000.0}]]) um"
}

#---------------------------------------------------------------
# Rings
#---------------------------------------------------------------

# Results {parent rule verdict text} of every ring below PATH
# Rule is p, n, taps or metal. Cells read before are kept only with KEEP,
# for one run over a folder.
proc rostercells::check::ring {path dirs {keep 0}} {
    variable cells
    variable flats
    variable boxes
    if {!$keep} {
        array unset cells
        array unset flats
        array unset boxes
    }
    set order [tree $path $dirs]
    set top [lindex $order end]
    if {[material $top]} {
        error "ring around nothing: [dict get $cells($top) name] holds only ring material"
    }

    # Parents: ring material beside other cells
    set out   {}
    set found 0
    foreach key [lreverse $order] {
        if {[string match guard_* [dict get $cells($key) name]]} continue
        set ringuses {}
        set guarded  {}
        set index    0
        foreach child [dict get $cells($key) children] {
            if {[material $child]} { lappend ringuses $index } else { lappend guarded $index }
            incr index
        }
        if {![llength $ringuses] || ![llength $guarded]} continue
        incr found
        lappend out {*}[check_ring $key $ringuses $guarded]
    }
    if {!$found} { error "no ring: no guard_ piece at any depth" }
    return $out
}

# One ring of cell KEY
proc rostercells::check::check_ring {key ringuses guarded} {
    variable cells
    variable tap_types
    set name     [dict get $cells($key) name]
    set uses     [dict get $cells($key) uses]
    set children [dict get $cells($key) children]

    # Centre of the guarded cells
    set rects {}
    foreach index $guarded {
        set box [bbox [lindex $children $index]]
        if {![llength $box]} continue
        foreach transform [rostercells::mag::use_transforms [lindex $uses $index]] {
            lappend rects [rostercells::mag::apply $transform $box]
        }
    }
    if {![llength $rects]} { error "$name: the guarded cells hold no paint" }
    lassign [union_box $rects] gx0 gy0 gx1 gy1
    set where "guarded box [um $gx0 $gy0] to [um $gx1 $gy1]"

    # Taps of the ring pieces
    set out   {}
    set kinds {}
    foreach {kind types} $tap_types {
        set elements {}
        foreach index $ringuses {
            set below [flat [lindex $children $index]]
            foreach transform [rostercells::mag::use_transforms [lindex $uses $index]] {
                set taps {}
                foreach type $types {
                    if {[dict exists $below $type]} {
                        lappend taps {*}[transform_rects $transform [dict get $below $type]]
                    }
                }
                if {[llength $taps]} { lappend elements $taps }
            }
        }
        if {![llength $elements]} continue
        lappend kinds $kind
        set groups [tap_groups $elements]
        set count  [llength $groups]
        set k 0
        foreach taps $groups {
            incr k
            set which [expr {$count > 1 ? "$kind ring $k of $count" : "$kind ring"}]
            switch -- [enclosed $taps $gx0 $gy0 $gx1 $gy1] {
                1  { lappend out [list $name $kind pass "$which closed around the $where"] }
                0  { lappend out [list $name $kind fail "$which open: the $where reaches the outside"] }
                -1 { lappend out [list $name $kind fail "$which crosses the $where"] }
            }
        }
    }
    if {![llength $kinds]} {
        return [list [list $name taps fail "ring has no tap"]]
    }

    # Metal
    lassign [metal $key $ringuses "[join $kinds +] ring"] verdict text
    lappend out [list $name metal $verdict $text]
    return $out
}

# Line "pass CELL: ..." or "fail CELL: ..."
proc rostercells::check::check_file {path dirs {keep 0}} {
    set top [file rootname [file tail $path]]
    if {[catch {ring $path $dirs $keep} results]} {
        return [list 0 "fail $top: $results"]
    }
    set bad   0
    set texts {}
    foreach result $results {
        lassign $result parent rule verdict text
        if {$verdict ne "pass"} { set bad 1 }
        if {$parent ne $top} { set text "in $parent: $text" }
        lappend texts $text
    }
    return [list [expr {!$bad}] "[expr {$bad ? "fail" : "pass"}] $top: [join $texts {; }]"]
}

# Files of DIR for --all
# A cell of only ring material is checked in the cells that place it; one
# that no cell of DIR places is checked alone, so it fails.
proc rostercells::check::ringed {dir} {
    set uses [dict create]
    foreach path [lsort [glob -nocomplain -directory $dir *.mag]] {
        set fh [open $path r]
        set text [read $fh]
        close $fh
        set names {}
        foreach {- name} [regexp -all -inline -line {^use\s+(\S+)} $text] { lappend names $name }
        dict set uses [file rootname [file tail $path]] $names
    }

    # Cells of only ring material
    set material [dict create]
    set changed 1
    while {$changed} {
        set changed 0
        dict for {name names} $uses {
            if {[dict exists $material $name] || ![llength $names]} continue
            set all 1
            foreach child $names {
                if {![string match guard_* $child] && ![dict exists $material $child]} { set all 0 }
            }
            if {$all} {
                dict set material $name 1
                set changed 1
            }
        }
    }

    # Cells that place ring material
    set placed {}
    dict for {name names} $uses { lappend placed {*}$names }
    set files {}
    dict for {name names} $uses {
        if {[string match guard_* $name]} continue
        set ring 0
        foreach child $names {
            if {[string match guard_* $child] || [dict exists $material $child]} { set ring 1 }
        }
        if {!$ring} continue
        if {[dict exists $material $name] && $name in $placed} continue
        lappend files [file join $dir $name.mag]
    }
    return $files
}

#---------------------------------------------------------------
# Command line
#---------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || ([lindex $argv 0] eq "--all" && [llength $argv] != 2)} {
        puts stderr "usage: tclsh ring.tcl CELL.mag \[SEARCH_DIR ...\] | --all DIR"
        puts stderr "  one pass or fail line a cell; exit 1 on any failure"
        exit 2
    }
    if {[lindex $argv 0] eq "--all"} {
        set dir [lindex $argv 1]
        set files [rostercells::check::ringed $dir]
        if {![llength $files]} {
            puts "fail: no ringed cell in $dir"
            exit 1
        }
        set dirs [list $dir]
    } else {
        set files [list [lindex $argv 0]]
        set dirs [lrange $argv 1 end]
    }
    set ok 1
    foreach path $files {
        lassign [rostercells::check::check_file $path $dirs 1] passed line
        puts $line
        if {!$passed} { set ok 0 }
    }
    exit [expr {!$ok}]
}
