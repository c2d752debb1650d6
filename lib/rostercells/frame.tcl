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
#   path    the .mag read
#   box     abutment box (FIXED_BBOX), {} when the cell has none
#   drawn   bounding box of its paint and of its subcells' boxes
#   ports   NAME -> list of {index layer x0 y0 x1 y1}, one a label
#   paint   LAYER -> rects of the cell itself, not its subcells
proc rostercells::cell_frame {cell} {
    set path [mag_path $cell]
    set m [rostercells::mag::read $path]

    set rects {}
    dict for {layer list} [dict get $m paint] { lappend rects {*}$list }
    foreach u [dict get $m uses] {
        foreach t [rostercells::mag::use_transforms $u] {
            lappend rects [rostercells::mag::apply $t [dict get $u box]]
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
        ports $ports paint [dict get $m paint]]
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
