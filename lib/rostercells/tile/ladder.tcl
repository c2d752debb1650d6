#---------------------------------------------------------------
# ladder.tcl --- serpentine res_xhigh_po divider with taps
#---------------------------------------------------------------
# xres_segment stops at L = 200 um, so a longer unit is k = ceil(L / 200 um)
# segments of L / k in series, and L / k must fall on the 5 nm grid.
#
# Segments stand side by side at the least pitch that keeps poly.9 from the
# next one's tap, upright and upside down in turn, so that B of one meets A
# of the next in a met1 bridge above or below the pair. One dummy segment
# stands at each end, with A and B tied to its own tap strip (SUB): it is a
# shorted resistor that LVS drops, and the schematic lists the active
# segments only. The tap strips are joined by one met2 strap over via1 at
# their lower heads.

namespace eval rostercells::ladder {
    # The project's bounds, not kit rules. 64 units is finer than any divider
    # the LDO or the switch needs; 1000 um is a unit of 5 segments, 5.7 MOhm
    # at W 0.35 um.
    variable units_max 64
    variable l_max 1000000
    # The LDO's unit: 5 of them in series are 1.5 MOhm, 2.0 uA at 3.0 V,
    # with 5,985 um2 of body against the 1,820 um2 that the 12 mV (3 sigma)
    # divider budget needs (doc/ladder_mismatch.md).
    variable w_default 2.85
    variable l_default 420
    # Bridge width, nm. The ladder carries about 2 uA; a 0.5 um met1 bridge
    # is a few Ohm, against at least 3.5 kOhm a segment.
    variable bridge_w 500
}

# Checks the arguments; returns a dict (lengths in nm). Draws nothing.
proc rostercells::ladder::parse {args} {
    variable units_max
    variable l_max
    variable w_default
    variable l_default
    set cell ladder::divider
    if {[llength $args] < 2 || [llength $args] > 5} {
        error "$cell: usage: ladder::divider SEGMENTS TAPS ?W? ?L? ?NAME? (SEGMENTS or TAPS missing, or extra arguments)"
    }
    lassign $args na ta wa la
    if {[llength $args] < 3} { set wa $w_default }
    if {[llength $args] < 4} { set la $l_default }
    set n [rostercells::count $cell SEGMENTS $na 2 $units_max]

    # Taps: whole counts, strictly between 0 and SEGMENTS, each once.
    if {[catch {llength $ta} nt] || $nt == 0} {
        error "$cell: TAPS = '$ta' is no list of unit counts (at least one, each 1 to [expr {$n - 1}])"
    }
    set taps {}
    foreach t $ta {
        if {![string is integer -strict $t]} {
            error "$cell: TAPS: '$t' is not a whole number of units"
        }
        if {$t < 1} {
            error "$cell: TAPS: $t is below the minimum 1 (a tap lies strictly between 0 and SEGMENTS = $n)"
        }
        if {$t > $n - 1} {
            error "$cell: TAPS: $t is above the maximum [expr {$n - 1}] (a tap lies strictly between 0 and SEGMENTS = $n)"
        }
        if {[expr {int($t)}] in $taps} {
            error "$cell: TAPS: $t is listed twice"
        }
        lappend taps [expr {int($t)}]
    }
    set taps [lsort -integer $taps]

    # W: a kit width.
    set w [rostercells::xres_width $cell $wa]

    # L: the unit's length, cut into k equal segments on the grid.
    set l [rostercells::length_nm $cell L $la [rostercells::xres_segment_l_min] $l_max]
    set seg_max [rostercells::rule own.xres_l_max]
    set k [expr {($l + $seg_max - 1) / $seg_max}]
    set g [rostercells::rule grid]
    if {$l % ($k * $g) != 0} {
        error "$cell: L = $la um does not cut into $k segments of at most [format %g [expr {$seg_max / 1000.0}]] um on the [format %.3f [expr {$g / 1000.0}]] um grid (L must be a multiple of [format %g [expr {$k * $g / 1000.0}]] um)"
    }
    set name [rostercells::cell_name $cell [expr {[llength $args] == 5 ? [lindex $args 4] : "ladder_$n"}]]
    return [dict create n $n taps $taps w $w l $l k $k lseg [expr {$l / $k}] name $name]
}

proc rostercells::ladder::divider {args} {
    variable bridge_w
    set p [parse {*}$args]
    dict with p {}
    set wum [expr {$w / 1000.0}]
    set lum [expr {$lseg / 1000.0}]

    # Segment, drawn once under a name that says its size
    set seg xres_segment_w[rostercells::tag $w]_l[rostercells::tag $lseg]
    rostercells::xres_segment $wum $lum $seg

    # Heads, tap strip and pitch, as saved
    set frame [rostercells::cell_frame $seg]
    lassign [lrange [rostercells::port_rect $frame A] 2 end] ax0 y0 ax1 ay1
    lassign [lrange [rostercells::port_rect $frame B] 2 end] bx0 by0 bx1 y1
    lassign [lrange [rostercells::port_rect $frame SUB] 2 end] sx0 sy0 sx1 sy1
    set pitch [expr {[edge $frame {xpolyres xpolycontact} max] + [rostercells::rule poly.9] \
        - [edge $frame {mvpsubdiff mvpsubdiffcont} min]}]

    # Bridges: met1.2 past the ends of the tap strips, above and below
    set sp [rostercells::rule met1.2]
    set tb0 [expr {$sy1 + $sp}]
    set tb1 [expr {$tb0 + $bridge_w}]
    set bb1 [expr {$sy0 - $sp}]
    set bb0 [expr {$bb1 - $bridge_w}]

    # Columns: 0 and ns + 1 are the dummies; 1 .. ns the active segments,
    # BOT at column 1. Odd columns stand upright (A below), even ones upside
    # down (A above) over the same y span, so that B of column c meets A of
    # column c + 1 above the pair when c is odd and below it when c is even.
    set ns [expr {$n * $k}]
    set flip [expr {$y0 + $y1}]
    rostercells::begin $name
    for {set c 0} {$c <= $ns + 1} {incr c} {
        set x [expr {$c * $pitch}]
        if {$c % 2 == 1} {
            rostercells::place $seg {} $x 0
        } else {
            rostercells::place $seg v $x $flip
        }
    }

    # Bridges between active neighbours; tap labels go on theirs
    set bridge [dict create]
    for {set c 1} {$c < $ns} {incr c} {
        set xa [expr {$c * $pitch}]
        set xb [expr {($c + 1) * $pitch}]
        if {$c % 2 == 1} {
            set r [list [expr {$xa + $bx0}] $tb0 [expr {$xb + $ax1}] $tb1]
            rostercells::rect met1 [expr {$xa + $bx0}] $y1 [expr {$xa + $bx1}] $tb1
            rostercells::rect met1 [expr {$xb + $ax0}] $y1 [expr {$xb + $ax1}] $tb1
        } else {
            set r [list [expr {$xa + $bx0}] $bb0 [expr {$xb + $ax1}] $bb1]
            rostercells::rect met1 [expr {$xa + $bx0}] $bb0 [expr {$xa + $bx1}] $y0
            rostercells::rect met1 [expr {$xb + $ax0}] $bb0 [expr {$xb + $ax1}] $y0
        }
        rostercells::rect met1 {*}$r
        dict set bridge $c $r
    }

    # Ends: BOT is A of column 1 (below), TOP is B of column ns (above when
    # ns is odd), each out to the bridges' edge
    set xbot $pitch
    set rbot [list [expr {$xbot + $ax0}] $bb0 [expr {$xbot + $ax1}] $bb1]
    rostercells::rect met1 [expr {$xbot + $ax0}] $bb0 [expr {$xbot + $ax1}] $y0
    set xtop [expr {$ns * $pitch}]
    if {$ns % 2 == 1} {
        set rtop [list [expr {$xtop + $bx0}] $tb0 [expr {$xtop + $bx1}] $tb1]
        rostercells::rect met1 [expr {$xtop + $bx0}] $y1 [expr {$xtop + $bx1}] $tb1
    } else {
        set rtop [list [expr {$xtop + $bx0}] $bb0 [expr {$xtop + $bx1}] $bb1]
        rostercells::rect met1 [expr {$xtop + $bx0}] $bb0 [expr {$xtop + $bx1}] $y0
    }

    # Dummies: both heads to their own tap strip
    foreach c [list 0 [expr {$ns + 1}]] {
        set x [expr {$c * $pitch}]
        if {$c % 2 == 1} {
            set low $ay1
            set high $by0
        } else {
            set low [expr {$flip - $by0}]
            set high [expr {$flip - $ay1}]
        }
        rostercells::rect met1 [expr {$x + $sx0}] $sy0 [expr {$x + min($ax0, $bx0)}] $low
        rostercells::rect met1 [expr {$x + $sx0}] $high [expr {$x + min($ax0, $bx0)}] $sy1
    }

    # SUB: via1 on every tap strip over the lower head, one met2 strap. The
    # strap passes the vias by 60 nm above and below (met2.4 and .5: 30 nm
    # and 85 nm on two adjacent sides; the strip is only 15 nm wider than a
    # via) and the end strips by 100 nm.
    set vy0 [expr {$y0 + 300}]
    set vy1 [expr {$ay1 - 300}]
    set in 60
    for {set c 0} {$c <= $ns + 1} {incr c} {
        set x [expr {$c * $pitch}]
        rostercells::wire::via1_grid [expr {$x + $sx0}] [expr {$vy0 + $in}] [expr {$x + $sx1}] [expr {$vy1 - $in}]
    }
    set subx0 [expr {$sx0 - 100}]
    set subx1 [expr {($ns + 1) * $pitch + $sx1 + 100}]
    rostercells::rect met2 $subx0 $vy0 $subx1 $vy1

    # Ports
    rostercells::pin TOP 1 met1 {*}$rtop
    rostercells::pin BOT 2 met1 {*}$rbot
    set i 3
    foreach t $taps {
        rostercells::pin T$t $i met1 {*}[dict get $bridge [expr {$t * $k}]]
        incr i
    }
    rostercells::pin SUB $i met2 $subx0 $vy0 $subx1 $vy1
    rostercells::finish $name
    return $name
}

# Outermost x of TYPES in a frame's own paint: min of x0 or max of x1
proc rostercells::ladder::edge {frame types which} {
    set xs {}
    foreach type $types {
        if {![dict exists $frame paint $type]} continue
        foreach r [dict get $frame paint $type] {
            lappend xs [lindex $r [expr {$which eq "min" ? 0 : 2}]]
        }
    }
    if {![llength $xs]} { error "ladder::divider: [dict get $frame path] holds no $types" }
    return [tcl::mathfunc::$which {*}$xs]
}
