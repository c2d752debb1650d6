# Guard ring pieces: a tap strip with contacts, li and met1, the whole piece
# covered by li and met1 so that pieces abut into one tap, one li and one
# met1 ring.
#   guard_edge KIND ?LENGTH? ?NAME?   LENGTH um along x (the ring's unit),
#                                     default 2 um; name guard_edge_KIND
#   guard_corner KIND ?NAME?          a square of the ring's width
# KIND p: p+ substrate tap (guard_edge_p, guard_corner_p).
# KIND n: n+ tap in its n-well (guard_edge_n, guard_corner_n); the n-well
# reaches difftap.19 past the tap on every side, so neighbours' wells merge.
# The ring tiler turns edge pieces by 90 degrees for the vertical sides.
# Port G on met1. Thick-oxide taps (mvpsd, mvnsd): the rings sit among
# g5v0d10v5 devices, in the same oxide.

namespace eval rostercells {}

# The ring's width: a contact row with licon.7 of tap on each side.
proc rostercells::guard_width {} {
    return [expr {[rule licon.1] + 2 * [rule licon.7]}]
}

# The least edge length: one licon and one mcon, each with half its spacing
# at each end, so that abutting pieces keep licon.2 and mcon.2 between cuts.
proc rostercells::guard_min_length {} {
    return [expr {max([rule licon.1] + [rule licon.2], [rule mcon.1] + [rule mcon.2])}]
}

proc rostercells::guard_kind {cell kind} {
    if {$kind ni {p n}} {
        error "$cell: KIND = '$kind' is not a ring kind (p or n)"
    }
    return $kind
}

# Checks the arguments of guard_edge; returns a dict in nm.
proc rostercells::guard_edge_geometry {args} {
    set cell guard_edge
    if {[llength $args] < 1 || [llength $args] > 3} {
        error "$cell: usage: guard_edge KIND ?LENGTH? ?NAME? (KIND missing or extra arguments)"
    }
    set kind [guard_kind $cell [lindex $args 0]]
    set len [length_nm $cell LENGTH [expr {[llength $args] >= 2 ? [lindex $args 1] : 2}] \
        [guard_min_length] [rule own.w_max]]
    set name [cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : "guard_edge_$kind"}]]
    return [dict create kind $kind name $name x1 $len y1 [guard_width]]
}

proc rostercells::guard_corner_geometry {args} {
    set cell guard_corner
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "$cell: usage: guard_corner KIND ?NAME? (KIND missing or extra arguments)"
    }
    set kind [guard_kind $cell [lindex $args 0]]
    set name [cell_name $cell [expr {[llength $args] == 2 ? [lindex $args 1] : "guard_corner_$kind"}]]
    return [dict create kind $kind name $name x1 [guard_width] y1 [guard_width]]
}

proc rostercells::guard_edge {args} {
    set g [guard_edge_geometry {*}$args]
    guard_piece [dict get $g kind] [dict get $g name] [dict get $g x1] [dict get $g y1]
}

proc rostercells::guard_corner {args} {
    set g [guard_corner_geometry {*}$args]
    guard_piece [dict get $g kind] [dict get $g name] [dict get $g x1] [dict get $g y1]
}

# Paints one piece, 0..X1 along x and 0..Y1 across, contacts along x.
proc rostercells::guard_piece {kind name x1 y1} {
    begin $name
    set tap [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}]
    set tcon [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}]
    set cy0 [rule licon.7]
    rect $tap 0 0 $x1 $y1
    tap_strip $tcon 0 $x1 $cy0
    # li and met1 over the whole piece, so that pieces abut into one ring.
    rect li 0 0 $x1 $y1
    rect met1 0 0 $x1 $y1
    if {$kind eq "n"} {
        set nw [rule difftap.19]
        rect nwell -$nw -$nw [expr {$x1 + $nw}] [expr {$y1 + $nw}]
    }
    pin G 1 met1 0 0 $x1 $y1
    finish $name
    return $name
}
