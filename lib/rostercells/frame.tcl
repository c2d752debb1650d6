#---------------------------------------------------------------
# frame.tcl --- abutment box and ports of a saved cell
#---------------------------------------------------------------
namespace eval rostercells {}

# Saved .mag of CELL
# Where this session wrote it, else magdir, else Magic's search path.
proc rostercells::mag_path {cell} {
    variable magdir
    variable saved_in
    set dirs {}
    if {[info exists saved_in($cell)]} { lappend dirs $saved_in($cell) }
    lappend dirs $magdir
    if {[info commands path] ne "" && ![catch {path search} search]} {
        lappend dirs {*}$search
    }
    foreach d $dirs {
        set f [file join $d $cell.mag]
        if {[file readable $f]} { return $f }
    }
    error "rostercells: no saved .mag of $cell (looked in: [join $dirs {, }])"
}

# Frame of a saved cell, in nm
#   path      the .mag read
#   box       abutment box (FIXED_BBOX), {} when the cell has none
#   drawn     bounding box of its paint and of its subcells' boxes
#   ports     NAME -> list of {index layer x0 y0 x1 y1}, one a label
#   paint     LAYER -> rects of the cell itself, not its subcells
#   subcells  CELL TRANSFORM ..., one pair an array element
proc rostercells::cell_frame {cell} {
    set path [mag_path $cell]
    set m [rostercells::mag::read $path]

    set rects {}
    set subcells {}
    dict for {layer list} [dict get $m paint] { lappend rects {*}$list }
    foreach u [dict get $m uses] {
        foreach t [rostercells::mag::use_transforms $u] {
            lappend rects [rostercells::mag::apply $t [dict get $u box]]
            lappend subcells [dict get $u cell] $t
        }
    }
    if {![llength $rects]} { error "rostercells: $path holds no paint and no subcell" }
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }

    set ports [dict create]
    foreach l [dict get $m labels] {
        if {[dict get $l port] eq ""} continue
        dict lappend ports [dict get $l text] [list [dict get $l port] [dict get $l layer] {*}[dict get $l rect]]
    }

    set box {}
    if {[dict exists $m props FIXED_BBOX]} { set box [dict get $m props FIXED_BBOX] }
    return [dict create path $path box $box drawn [list $x0 $y0 $x1 $y1] \
        ports $ports paint [dict get $m paint] subcells $subcells]
}

# Abutment box of a saved cell; a cell without one is an error
proc rostercells::abutment_box {cell} {
    set box [dict get [cell_frame $cell] box]
    if {![llength $box]} { error "rostercells: $cell has no abutment box (FIXED_BBOX)" }
    return $box
}

# First label of port NAME: {index layer x0 y0 x1 y1}
proc rostercells::port_rect {frame name} {
    if {![dict exists $frame ports $name]} {
        error "rostercells: [dict get $frame path] has no port $name"
    }
    return [lindex [dict get $frame ports $name] 0]
}

# Least abutment box of a saved cell, nm
# Its own paint grown by each type's halo, every subcell's abutment box, and
# the drawn box, snapped outward to the grid.
proc rostercells::needed_box {cell} {
    set f [cell_frame $cell]
    lassign [dict get $f drawn] x0 y0 x1 y1
    dict for {type rects} [dict get $f paint] {
        set h [halo $type]
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a - $h)}]
            set y0 [expr {min($y0, $b - $h)}]
            set x1 [expr {max($x1, $c + $h)}]
            set y1 [expr {max($y1, $d + $h)}]
        }
    }
    set boxes [dict create]
    foreach {sub t} [dict get $f subcells] {
        if {![dict exists $boxes $sub]} { dict set boxes $sub [abutment_box $sub] }
        lassign [rostercells::mag::apply $t [dict get $boxes $sub]] a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    set g [rule grid]
    return [list [expr {int(floor($x0 / double($g))) * $g}] [expr {int(floor($y0 / double($g))) * $g}] \
        [expr {int(ceil($x1 / double($g))) * $g}] [expr {int(ceil($y1 / double($g))) * $g}]]
}

# Saved abutment box of CELL against the one its layers need
# An error names each side that falls short and by how much.
proc rostercells::check_box {cell} {
    set box [abutment_box $cell]
    set need [needed_box $cell]
    set short {}
    foreach side {left bottom right top} have $box want $need sign {1 1 -1 -1} {
        set gap [expr {$sign * ($have - $want)}]
        if {$gap > 0} { lappend short "$side by $gap nm" }
    }
    if {[llength $short]} {
        error "rostercells: abutment box of $cell {$box} is short of {$need}: [join $short {, }]"
    }
    return $need
}
