# centroid::pair KIND UNITS ?ROWS...? ?-name NAME?
#
# A common-centroid differential pair of nmos_unit (KIND n) or pmos_unit
# (KIND p) units. UNITS is the unit's W L NF (um, um, fingers). ROWS are
# the rows of the array, top first, each a string of A and B: the default
# AB BA is the 2x2 array; ABBA BAAB ABBA BAAB is the 4x4 array ("ABBA over
# BAAB", twice). A and B must have as many units each, at least 2, and
# share one centroid exactly.
# Dummies around: a dummy unit at each end of every row and a row of dummy
# units above and below, each with its D, G and S tied to B.
#
# Wiring, drawn here, the same metal for every active unit (matched): three
# met2 straps a unit over the whole height of a band of met3 buses that runs
# across its row, bottom to top GA DA S DB GB:
#   gate strap    over the left dummy finger, via1 down to the gate strip
#   drain strap   on the drain bar
#   source strap  over the right dummy finger, via1 down to the source bus
#                 drawn out to it on met1
# A unit differs from its partner only in which bus each via2 lands on.
# The rows' buses join on met2 lines at the array's sides, mirrored: S DA GA
# on the left, S DB GB on the right; the tap strips join on a met1 line at
# the left. Ports DA DB GA GB S B. A KIND p pair lies in one n-well on B.
# Cells written: the unit, KINDmos_unit_wW_lL_nfNF, and NAME (default
# centroid_KINDRxC, rows by columns).
#
# Shared procs (rostercells::match) are in mirror.tcl.

namespace eval rostercells::centroid {
    # Bus order in a row's band, bottom to top.
    variable buses {GA DA S DB GB}
}

# Checks the arguments; returns a dict. Pure Tcl: draws nothing.
proc rostercells::centroid::parse {args} {
    set cell centroid::pair
    if {[llength $args] < 2} {
        error "$cell: usage: centroid::pair KIND UNITS ?ROWS...? ?-name NAME? (KIND or UNITS missing)"
    }
    lassign $args kind units
    set rest [lrange $args 2 end]
    set name ""
    set at [lsearch -exact $rest -name]
    if {$at >= 0} {
        if {$at != [llength $rest] - 2} {
            error "$cell: -name takes one value and comes last"
        }
        set name [lindex $rest end]
        set rest [lrange $rest 0 end-2]
    }
    rostercells::match::kind $cell $kind
    set u [rostercells::match::units $cell $units]
    set rows [expr {[llength $rest] ? $rest : {AB BA}}]

    set nr [llength $rows]
    if {$nr > [rostercells::rule own.pair_rows]} {
        error "$cell: ROWS: $nr rows is above the maximum [rostercells::rule own.pair_rows]"
    }
    set nc [string length [lindex $rows 0]]
    set i 0
    foreach row $rows {
        incr i
        if {![regexp {^[AB]+$} $row]} {
            error "$cell: ROWS: row $i '$row' is not a string of A and B"
        }
        if {[string length $row] != $nc} {
            error "$cell: ROWS: row $i '$row' has [string length $row] units, row 1 has $nc; the rows must be equally long"
        }
    }
    if {$nc > [rostercells::rule own.pair_cols]} {
        error "$cell: ROWS: $nc units a row is above the maximum [rostercells::rule own.pair_cols]"
    }
    # Counts and centroids, in unit pitches.
    foreach s {A B} { set n($s) 0; set cx($s) 0; set cy($s) 0 }
    for {set r 0} {$r < $nr} {incr r} {
        set row [lindex $rows $r]
        for {set c 0} {$c < $nc} {incr c} {
            set s [string index $row $c]
            incr n($s)
            incr cx($s) $c
            incr cy($s) [expr {$nr - 1 - $r}]
        }
    }
    if {$n(A) != $n(B)} {
        error "$cell: ROWS: $n(A) A units and $n(B) B units; a pair needs as many of each"
    }
    if {$n(A) < 2} {
        error "$cell: ROWS: $n(A) unit a side is below the minimum 2 for a common centroid"
    }
    if {$cx(A) != $cx(B) || $cy(A) != $cy(B)} {
        set f {format %.3g}
        error "$cell: ROWS: A and B do not share one centroid (A at [{*}$f [expr {double($cx(A)) / $n(A)}]], [{*}$f [expr {double($cy(A)) / $n(A)}]], B at [{*}$f [expr {double($cx(B)) / $n(B)}]], [{*}$f [expr {double($cy(B)) / $n(B)}]] unit pitches)"
    }
    if {$name eq ""} { set name centroid_$kind${nr}x$nc }
    set name [rostercells::cell_name $cell $name]
    return [dict create kind $kind u $u rows $rows nr $nr nc $nc name $name]
}

proc rostercells::centroid::pair {args} {
    variable buses
    set p [parse {*}$args]
    dict with p {}
    set gap $rostercells::match::gap
    set clear $rostercells::match::clear
    set bus $rostercells::match::bus
    set strap $rostercells::match::strap
    set via1 $rostercells::match::via1
    set hs [expr {$strap / 2}]
    set m1 [expr {[rostercells::rule via.5a] - [rostercells::rule via.4a]}]

    set un [rostercells::match::unit $kind $u]
    set unit [rostercells::match::unit_name $kind $u]
    set x0 [dict get $un x0]
    set x1 [dict get $un x1]
    set xdum [dict get $un xdum]
    lassign [dict get $un bbox] ubx0 uby0 ubx1 uby1
    lassign [rostercells::match::port $un G] - gy0 - gy1
    lassign [rostercells::match::port $un S] - sy0 sx1 sy1
    lassign [rostercells::match::port $un D] dx0 dy0 dx1 dy1
    lassign [rostercells::match::port $un B] - by0 - by1
    set gmid [rostercells::match::mid $gy0 $gy1]
    set smid [rostercells::match::mid $sy0 $sy1]

    # The band of buses over each active row, from the row's y = 0 up.
    set bpitch [expr {$bus + [rostercells::rule met3.2]}]
    set k 0
    foreach b $buses {
        set band($b) [list [expr {$k * $bpitch}] [expr {$k * $bpitch + $bus}]]
        incr k
    }
    set band_top [lindex $band([lindex $buses end]) 1]
    # Every strap spans the band, the gate via and the source via.
    set ys0 [expr {min($gmid - $via1 / 2 - 40, 0)}]
    set ys1 [expr {max($band_top, $dy1, $smid + $via1 / 2 + 40)}]

    # Pitches: units with the MV diffusion gap; rows with the clearance.
    set px [expr {$x1 - $x0 + $gap}]
    set ry0 [expr {min($uby0, $ys0)}]
    set ry1 [expr {max($uby1, $ys1)}]
    set py [expr {$ry1 - $ry0 + $clear}]
    set ncol [expr {$nc + 2}]
    set nrow [expr {$nr + 2}]
    set ox {}
    for {set i 0} {$i < $ncol} {incr i} { lappend ox [expr {$i * $px - $x0}] }
    set oy {}
    for {set r 0} {$r < $nrow} {incr r} { lappend oy [expr {$r * $py}] }

    # Join lines beside the array: left S DA GA, right S DB GB, outward;
    # the tap line outside the left ones.
    set xl [expr {[lindex $ox 0] + $ubx0}]
    set xr [expr {[lindex $ox end] + $ubx1}]
    set j 0
    foreach b {S DA GA} {
        set hi [expr {$xl - $clear - $j * ($strap + $clear)}]
        set line(L$b) [list [expr {$hi - $strap}] $hi]
        incr j
    }
    set bline1 [expr {$xl - $clear - $j * ($strap + $clear)}]
    set bline0 [expr {$bline1 - $bus}]
    set j 0
    foreach b {S DB GB} {
        set lo [expr {$xr + $clear + $j * ($strap + $clear)}]
        set line(R$b) [list $lo [expr {$lo + $strap}]]
        incr j
    }
    # Buses reach 100 nm past the outer lines (met3 around the via2).
    set bx0 [expr {[lindex $line(LGA) 0] - 100}]
    set bx1 [expr {[lindex $line(RGB) 1] + 100}]

    rostercells::begin $name
    for {set r 0} {$r < $nrow} {incr r} {
        set y [lindex $oy $r]
        set active [expr {$r >= 1 && $r <= $nr}]
        set pattern [expr {$active ? [lindex $rows [expr {$nr - $r}]] : ""}]
        for {set i 0} {$i < $ncol} {incr i} {
            set x [lindex $ox $i]
            rostercells::place $unit {} $x $y
            if {!$active || $i == 0 || $i == $ncol - 1} {
                rostercells::match::tie_dummy $un $x $y
                continue
            }
            set side [string index $pattern [expr {$i - 1}]]
            set cg [expr {$x + $x0 + [rostercells::match::mid 0 $xdum]}]
            set cs [expr {$x + $x1 - [rostercells::match::mid 0 $xdum]}]
            set cd [expr {$x + [rostercells::match::mid $dx0 $dx1]}]
            foreach c [list $cg $cd $cs] {
                rostercells::rect met2 [expr {$c - $hs}] [expr {$y + $ys0}] [expr {$c + $hs}] [expr {$y + $ys1}]
            }
            # The gate strip is narrower than a via1: a met1 pad holds it.
            rostercells::rect met1 [expr {$cg - $via1 / 2 - $m1}] [expr {$y + $gmid - $via1 / 2}] \
                [expr {$cg + $via1 / 2 + $m1}] [expr {$y + $gmid + $via1 / 2}]
            rostercells::wire::via1_at $cg [expr {$y + $gmid}]
            rostercells::rect met1 [expr {$x + $sx1 - 50}] [expr {$y + $sy0}] [expr {$cs + $via1 / 2 + $m1}] [expr {$y + $sy1}]
            rostercells::wire::via1_at $cs [expr {$y + $smid}]
            foreach {c b} [list $cg G$side $cd D$side $cs S] {
                rostercells::wire::via2_at $c [expr {$y + [rostercells::match::mid {*}$band($b)]}]
            }
        }
        # Tap strips across the gaps, and out to the tap line.
        for {set i 0} {$i < $ncol - 1} {incr i} {
            lassign [rostercells::match::port $un B [lindex $ox $i] $y] - - fa -
            lassign [rostercells::match::port $un B [lindex $ox [expr {$i + 1}]] $y] fb - - -
            rostercells::rect met1 $fa [expr {$y + $by0}] $fb [expr {$y + $by1}]
        }
        lassign [rostercells::match::port $un B [lindex $ox 0] $y] tx0 - - -
        rostercells::rect met1 $bline0 [expr {$y + $by0}] [expr {$tx0 + 50}] [expr {$y + $by1}]
        if {$active} {
            foreach b $buses {
                lassign $band($b) b0 b1
                rostercells::rect metal3 $bx0 [expr {$y + $b0}] $bx1 [expr {$y + $b1}]
            }
        }
    }

    # Join lines: each from its bus in the first active row to the last.
    set ya [lindex $oy 1]
    set yz [lindex $oy $nr]
    foreach key [array names line] {
        set b [string range $key 1 end]
        lassign $line($key) lx0 lx1
        lassign $band($b) b0 b1
        rostercells::rect met2 $lx0 [expr {$ya + $b0}] $lx1 [expr {$yz + $b1}]
        for {set r 1} {$r <= $nr} {incr r} {
            rostercells::wire::via2_at [rostercells::match::mid $lx0 $lx1] [expr {[lindex $oy $r] + [rostercells::match::mid $b0 $b1]}]
        }
    }
    set tb0 [expr {[lindex $oy 0] + $by0}]
    set tb1 [expr {[lindex $oy end] + $by1}]
    rostercells::rect met1 $bline0 $tb0 $bline1 $tb1

    # One n-well over the whole array of a p pair.
    if {$kind eq "p"} {
        lassign [dict get $un nwell] nx0 ny0 nx1 ny1
        rostercells::rect nwell [expr {[lindex $ox 0] + $nx0}] [expr {[lindex $oy 0] + $ny0}] \
            [expr {[lindex $ox end] + $nx1}] [expr {[lindex $oy end] + $ny1}]
    }

    # Ports, in the order DA DB GA GB S B, on the join lines.
    set i 0
    foreach {pname key} {DA LDA DB RDB GA LGA GB RGB S LS} {
        incr i
        lassign $line($key) lx0 lx1
        lassign $band([string range $key 1 end]) b0 b1
        rostercells::pin $pname $i metal2 $lx0 [expr {$ya + $b0}] $lx1 [expr {$yz + $b1}]
    }
    rostercells::pin B 6 metal1 $bline0 $tb0 $bline1 $tb1
    rostercells::finish $name
    return $name
}
