#---------------------------------------------------------------
# mirror.tcl --- interdigitated current mirror and shared match procs
#---------------------------------------------------------------
# The reference A sits in the middle of its K output units, so both share
# one centroid exactly for K even and to (K+1)/(2K) of a unit pitch for K
# odd. The drain straps cross only met1, so the mirror needs no met3.

namespace eval rostercells::match {
    # Gap between the dummy diffusions of neighbours (MV diff/tap.15a)
    variable gap [rostercells::rule difftap.15a]

    # Straps as wide as a drain column's bar; buses, and their clearance
    variable strap 320
    variable bus   400
    variable clear 400

    # Magic's via1 box, cut and enclosure
    variable via1 $rostercells::wire::via1_size
}

# KIND checked: n or p
proc rostercells::match::kind {cell kind} {
    if {$kind ni {n p}} {
        error "$cell: KIND = '$kind' is not a device kind (n or p)"
    }
    return $kind
}

# UNITS checked against the leaf's limits: W and L in um and nm, and NF
proc rostercells::match::units {cell units} {
    if {![string is list $units] || [llength $units] != 3} {
        error "$cell: UNITS = '$units' is not the unit's W L NF (three values)"
    }
    lassign $units wa la nfa
    set w [rostercells::length_nm $cell "UNITS W" $wa [rostercells::rule difftap.2] [rostercells::rule own.w_max]]
    set l [rostercells::length_nm $cell "UNITS L" $la [rostercells::rule poly.13] [rostercells::rule own.l_max]]
    set nf [rostercells::count $cell "UNITS NF" $nfa 1 [rostercells::rule own.nf_max]]
    return [dict create w $w l $l nf $nf wum [expr {$w / 1000.0}] lum [expr {$l / 1000.0}]]
}

# Unit cell's name
proc rostercells::match::unit_name {kind u} {
    return "${kind}mos_unit_w[rostercells::tag [dict get $u w]]_l[rostercells::tag [dict get $u l]]_nf[dict get $u nf]"
}

# Unit cell, drawn once a session, and its frame
#   mos_unit_geometry's keys, and
#   ports   D G S B -> rect, nm
#   bbox    drawn box; units are pitched by it and the MV diffusion gap
#   nwell   the unit's n-well, {} for an n unit
proc rostercells::match::unit {kind u} {
    set name [unit_name $kind $u]
    # A unit in use by a tiled cell is never redrawn, because Magic would
    # leave the earlier user with a stale timestamp.
    if {[lsearch -exact [cellname list allcells] $name] < 0
            || ![file exists [file join $rostercells::magdir $name.mag]]} {
        rostercells::${kind}mos_unit [dict get $u wum] [dict get $u lum] [dict get $u nf] $name
    }
    set geo [rostercells::mos_unit_geometry $kind [dict get $u wum] [dict get $u lum] [dict get $u nf] $name]
    set frame [rostercells::cell_frame $name]
    set ports [dict create]
    foreach p {D G S B} {
        dict set ports $p [lrange [rostercells::port_rect $frame $p] 2 end]
    }
    set nwell {}
    if {[dict exists $frame paint nwell]} { set nwell [lindex [dict get $frame paint nwell] 0] }
    return [dict merge $geo [dict create ports $ports bbox [dict get $frame drawn] nwell $nwell]]
}

# Port NAME of unit U, moved to OX OY
proc rostercells::match::port {u name {ox 0} {oy 0}} {
    lassign [dict get $u ports $name] x0 y0 x1 y1
    return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
}

# Grid point at or below the middle of A..B
proc rostercells::match::mid {a b} {
    return [rostercells::snap_down [expr {($a + $b) / 2}]]
}

# Ties D, G and S of a unit at OX OY to its B, so that LVS drops it
#   met1 strap over the left dummy finger from the gate strip to the tap
#   strip, the source bus out to it on met1, the drain bar out to it on met2
# FLIP -1 is a unit placed upside down (orientation v)
proc rostercells::match::tie_dummy {u ox oy {flip 1}} {
    variable via1
    set cx [expr {$ox + [dict get $u x0] + [mid 0 [dict get $u xdum]]}]
    set hw 145
    set m1 [expr {[rostercells::rule via.5a] - [rostercells::rule via.4a]}]
    lassign [port $u G] - gy0 - -
    lassign [port $u B] - - - by1
    lassign [port $u S $ox] sx0 sy0 - sy1
    lassign [port $u D $ox] dx0 dy0 - dy1
    set dmid [mid $dy0 $dy1]
    foreach v {gy0 by1 sy0 sy1 dy0 dy1 dmid} {
        set $v [expr {$oy + $flip * [set $v]}]
    }
    rostercells::rect met1 [expr {$cx - $hw}] $gy0 [expr {$cx + $hw}] $by1
    rostercells::rect met1 [expr {$cx - $hw}] $sy0 [expr {$sx0 + 50}] $sy1
    rostercells::rect met2 [expr {$cx - $via1 / 2 - $m1}] $dy0 [expr {$dx0 + 50}] $dy1
    rostercells::wire::via1_at $cx $dmid
}

#---------------------------------------------------------------
# Mirror
#---------------------------------------------------------------
namespace eval rostercells::mirror {}

# Row of the reference A among K output units B
proc rostercells::mirror::order {k} {
    set left [expr {$k / 2}]
    return [concat [lrepeat $left B] A [lrepeat [expr {$k - $left}] B]]
}

# Arguments checked, as a dict; pure Tcl
proc rostercells::mirror::parse {args} {
    set cell mirror::interdigitated
    if {[llength $args] < 3 || [llength $args] > 4} {
        error "$cell: usage: mirror::interdigitated KIND UNITS RATIO ?NAME? (an argument is missing or extra)"
    }
    lassign $args kind units ratio
    rostercells::match::kind $cell $kind
    set u [rostercells::match::units $cell $units]
    set k [rostercells::count $cell RATIO $ratio 1 [rostercells::rule own.ratio_max]]
    set name [rostercells::cell_name $cell [expr {[llength $args] == 4 ? [lindex $args 3] : "mirror_${kind}1x$k"}]]
    return [dict create kind $kind u $u k $k name $name order [order $k]]
}

proc rostercells::mirror::interdigitated {args} {
    set p [parse {*}$args]
    dict with p {}
    set gap $rostercells::match::gap
    set clear $rostercells::match::clear
    set bus $rostercells::match::bus

    set un [rostercells::match::unit $kind $u]
    set unit [rostercells::match::unit_name $kind $u]
    set x0 [dict get $un x0]
    set x1 [dict get $un x1]
    lassign [dict get $un bbox] - ub0 - ub1
    set px [expr {$x1 - $x0 + $gap}]

    # Slots left to right: dummy, active row, dummy
    set slots [concat DUM $order DUM]
    set n [llength $slots]
    set ox {}
    for {set i 0} {$i < $n} {incr i} { lappend ox [expr {$i * $px - $x0}] }

    rostercells::begin $name
    foreach o $ox { rostercells::place $unit {} $o 0 }

    # Tap strips across every gap, gate and source across the active ones
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $ox $i]
        set b [lindex $ox [expr {$i + 1}]]
        set pairs {B}
        if {$i >= 1 && $i + 1 <= $n - 2} { lappend pairs G S }
        foreach pt $pairs {
            lassign [rostercells::match::port $un $pt $a] - y0 r -
            lassign [rostercells::match::port $un $pt $b] l - - y1
            rostercells::rect met1 $r $y0 $l $y1
        }
    }
    rostercells::match::tie_dummy $un [lindex $ox 0] 0
    rostercells::match::tie_dummy $un [lindex $ox end] 0

    # Drain buses, DA below the row and DB above it
    set ya1 [expr {$ub0 - $clear}]
    set ya0 [expr {$ya1 - $bus}]
    set yb0 [expr {$ub1 + $clear}]
    set yb1 [expr {$yb0 + $bus}]
    lassign [rostercells::match::port $un D [lindex $ox 1]] bx0 - - -
    lassign [rostercells::match::port $un D [lindex $ox end-1]] - - bx1 -
    rostercells::rect met2 $bx0 $ya0 $bx1 $ya1
    rostercells::rect met2 $bx0 $yb0 $bx1 $yb1
    for {set i 1} {$i <= $n - 2} {incr i} {
        lassign [rostercells::match::port $un D [lindex $ox $i]] dx0 dy0 dx1 dy1
        if {[lindex $slots $i] eq "A"} {
            rostercells::rect met2 $dx0 $ya0 $dx1 $dy1
        } else {
            rostercells::rect met2 $dx0 $dy0 $dx1 $yb1
        }
    }

    # One n-well over the whole row of a p mirror
    set nw [dict get $un nwell]
    if {$kind eq "p"} {
        lassign $nw nx0 ny0 nx1 ny1
        rostercells::rect nwell [expr {[lindex $ox 0] + $nx0}] $ny0 [expr {[lindex $ox end] + $nx1}] $ny1
    }

    # Ports. The strips under G, S and B are painted in this cell too, so
    # that each label lies on its own cell's metal.
    rostercells::pin DA 1 metal2 $bx0 $ya0 $bx1 $ya1
    rostercells::pin DB 2 metal2 $bx0 $yb0 $bx1 $yb1
    lassign [rostercells::match::port $un G [lindex $ox 1]] gx0 gy0 - gy1
    lassign [rostercells::match::port $un G [lindex $ox end-1]] - - gx1 -
    rostercells::rect met1 $gx0 $gy0 $gx1 $gy1
    rostercells::pin G 3 metal1 $gx0 $gy0 $gx1 $gy1
    lassign [rostercells::match::port $un S [lindex $ox 1]] sx0 sy0 - sy1
    lassign [rostercells::match::port $un S [lindex $ox end-1]] - - sx1 -
    rostercells::rect met1 $sx0 $sy0 $sx1 $sy1
    rostercells::pin S 4 metal1 $sx0 $sy0 $sx1 $sy1
    lassign [rostercells::match::port $un B [lindex $ox 0]] tx0 ty0 - ty1
    lassign [rostercells::match::port $un B [lindex $ox end]] - - tx1 -
    rostercells::rect met1 $tx0 $ty0 $tx1 $ty1
    rostercells::pin B 5 metal1 $tx0 $ty0 $tx1 $ty1
    rostercells::finish $name
    return $name
}
