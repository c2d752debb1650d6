# mirror::interdigitated KIND UNITS RATIO ?NAME?
#
# A 1:K current mirror in one row of nmos_unit (KIND n) or pmos_unit
# (KIND p) units. UNITS is the unit's W L NF (um, um, fingers). The
# reference A is one unit; the output B is K units (RATIO K, whole, 1 to
# own.ratio_max), so the ratio is set by unit count alone. A sits in the
# middle of the B units so that both share one centroid as far as the count
# allows: K even, exactly; K odd, (K+1)/(2K) of a unit pitch apart.
# A dummy unit at each end of the row (its D, G and S tied to B) gives the
# outer units the neighbours that the inner ones have.
#
# Wiring, drawn here between the placed units:
#   G   the units' gate strips, joined by met1 across the gaps
#   S   the units' source buses, joined by met1 across the gaps
#   B   every unit's tap strip, joined by met1 across the gaps
#   DA  a met2 strap from A's drain bar down to a met2 bus below the row
#   DB  a met2 strap from each B drain bar up to a met2 bus above the row
# The straps cross only met1, so the mirror needs no met3.
# Ports DA DB G S B. A KIND p mirror lies in one n-well on B.
# Cells written: the unit, KINDmos_unit_wW_lL_nfNF, and NAME (default
# mirror_KIND1xK).
#
# The procs in rostercells::match are shared with centroid::pair.

namespace eval rostercells::match {
    # Gap between placed units: MV diffusion spacing (Magic's diff/tap.15a),
    # between the dummy diffusions of neighbours.
    variable gap [rostercells::rule difftap.15a]
    # Straps and buses: met2 straps 320 nm wide (a drain column's bar),
    # buses 400 nm wide, 400 nm from what they pass.
    variable strap 320
    variable bus 400
    variable clear 400
    # Magic's via1 box: the cut and its enclosure each side.
    variable via1 $rostercells::wire::via1_size
}

# kind CELL KIND: n or p, else an error naming KIND.
proc rostercells::match::kind {cell kind} {
    if {$kind ni {n p}} {
        error "$cell: KIND = '$kind' is not a device kind (n or p)"
    }
    return $kind
}

# units CELL UNITS: checks W L NF of the unit against the leaf's limits;
# returns a dict of W and L in um (as given) and in nm, and NF.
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

# unit_name KIND UNITS-DICT: the unit cell's name.
proc rostercells::match::unit_name {kind u} {
    return "${kind}mos_unit_w[rostercells::tag [dict get $u w]]_l[rostercells::tag [dict get $u l]]_nf[dict get $u nf]"
}

# unit KIND UNITS-DICT: draws the unit cell and returns a dict of its
# geometry (mos_unit_geometry) and its frame, read back from the saved .mag:
# the port rectangles D G S B, the bounding box and the n-well (nm).
proc rostercells::match::unit {kind u} {
    set name [unit_name $kind $u]
    set path [file join $rostercells::magdir $name.mag]
    # Drawn once a session: a cell in use by a tiled cell is not redrawn
    # (Magic would leave the earlier user with a stale timestamp).
    if {[lsearch -exact [cellname list allcells] $name] < 0 || ![file exists $path]} {
        rostercells::${kind}mos_unit [dict get $u wum] [dict get $u lum] [dict get $u nf] $name
    }
    set geo [rostercells::mos_unit_geometry $kind [dict get $u wum] [dict get $u lum] [dict get $u nf] $name]
    return [dict merge $geo [frame $path]]
}

# frame PATH: port rectangles (labels), bounding box and n-well of a saved
# leaf .mag, in nm, read by the strict .mag reader. An unreadable file or a
# missing port is an error.
proc rostercells::match::frame {path} {
    set m [rostercells::mag::read $path]
    set bbox {}
    dict for {layer rects} [dict get $m paint] {
        foreach r $rects {
            if {$bbox eq ""} { set bbox $r; continue }
            lassign $bbox bx0 by0 bx1 by1
            lassign $r a b c d
            set bbox [list [expr {min($bx0,$a)}] [expr {min($by0,$b)}] [expr {max($bx1,$c)}] [expr {max($by1,$d)}]]
        }
    }
    if {$bbox eq ""} { error "match::frame: $path holds no rectangle" }
    set nwell {}
    if {[dict exists $m paint nwell]} { set nwell [lindex [dict get $m paint nwell] 0] }
    set ports [dict create]
    foreach l [dict get $m labels] {
        dict set ports [dict get $l text] [dict get $l rect]
    }
    foreach p {D G S B} {
        if {![dict exists $ports $p]} { error "match::frame: $path has no port $p" }
    }
    return [dict create ports $ports bbox $bbox nwell $nwell]
}

# port U NAME: the rectangle of the unit's port NAME, moved to OX OY.
proc rostercells::match::port {u name {ox 0} {oy 0}} {
    lassign [dict get $u ports $name] x0 y0 x1 y1
    return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
}

# mid A B: the grid point nearest the middle of A..B.
proc rostercells::match::mid {a b} {
    return [rostercells::snap_down [expr {($a + $b) / 2}]]
}

# tie_dummy U OX OY: ties the D, G and S of a unit placed at OX OY to its B:
# a met1 strap over the left dummy finger from the gate strip to the tap
# strip, the source bus drawn out to it on met1, and the drain bar drawn out
# to it on met2 with a via1. The unit's devices then have every terminal on
# B, and LVS drops them.
proc rostercells::match::tie_dummy {u ox oy} {
    variable via1
    set cx [expr {$ox + [dict get $u x0] + [mid 0 [dict get $u xdum]]}]
    set hw 145
    lassign [port $u G $ox $oy] - gy0 - -
    lassign [port $u B $ox $oy] - - - by1
    rostercells::rect met1 [expr {$cx - $hw}] $gy0 [expr {$cx + $hw}] $by1
    lassign [port $u S $ox $oy] sx0 sy0 - sy1
    rostercells::rect met1 [expr {$cx - $hw}] $sy0 [expr {$sx0 + 50}] $sy1
    lassign [port $u D $ox $oy] dx0 dy0 - dy1
    set m1 [expr {[rostercells::rule via.5a] - [rostercells::rule via.4a]}]
    rostercells::rect met2 [expr {$cx - $via1 / 2 - $m1}] $dy0 [expr {$dx0 + 50}] $dy1
    rostercells::wire::via1_at $cx [mid $dy0 $dy1]
}

# ---- mirror ----

namespace eval rostercells::mirror {}

# order K: the row of the reference A among K output units B.
proc rostercells::mirror::order {k} {
    set left [expr {$k / 2}]
    return [concat [lrepeat $left B] A [lrepeat [expr {$k - $left}] B]]
}

# Checks the arguments; returns a dict. Pure Tcl: draws nothing.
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

    # Slots, left to right: a dummy, the active row, a dummy.
    set slots [concat DUM $order DUM]
    set n [llength $slots]
    set ox {}
    for {set i 0} {$i < $n} {incr i} { lappend ox [expr {$i * $px - $x0}] }

    rostercells::begin $name
    foreach o $ox { rostercells::place $unit {} $o 0 }

    # Tap strips across every gap; gate and source across the active gaps.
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

    # Drain buses: DA below the row, DB above it, across the active units.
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

    # One n-well over the whole row of a p mirror.
    set nw [dict get $un nwell]
    if {$kind eq "p"} {
        lassign $nw nx0 ny0 nx1 ny1
        rostercells::rect nwell [expr {[lindex $ox 0] + $nx0}] $ny0 [expr {[lindex $ox end] + $nx1}] $ny1
    }

    # Ports, in the order DA DB G S B. The strips under the G, S and B
    # labels are painted in this cell too, so each label lies on its own
    # cell's metal.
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
