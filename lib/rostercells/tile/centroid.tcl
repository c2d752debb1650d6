#---------------------------------------------------------------
# centroid.tcl --- common-centroid differential pair tiler
#---------------------------------------------------------------
# The buses of a row lie over its diffusion: the gate buses by the units'
# gate strips, the drain buses by their drain bars, and S between the two
# groups. No gate bus runs beside a drain bus, and no gate strap crosses a
# drain bus nor a drain strap a gate bus. A and B trade slots from row to
# row, and every other row is upside down, so that rows meet gate side to
# gate side or tap side to tap side. With an even number of rows each
# side's wiring is then the mirror image of the other's.

namespace eval rostercells::centroid {
    # Bus slots of the first active row, bottom to top
    variable buses {GA GB S DB DA}
}

# Bus slots of active row ROW (1 at the bottom): even rows swap A and B
proc rostercells::centroid::row_buses {row} {
    variable buses
    if {$row % 2} { return $buses }
    return [lmap b $buses { string map {A B B A} $b }]
}

# Arguments checked, as a dict; pure Tcl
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
    # Counts and centroids, in unit pitches
    foreach s {A B} { set n($s) 0; set cx($s) 0; set cy($s) 0; set up($s) 0 }
    for {set r 0} {$r < $nr} {incr r} {
        set row [lindex $rows $r]
        for {set c 0} {$c < $nc} {incr c} {
            set s [string index $row $c]
            incr n($s)
            incr cx($s) $c
            incr cy($s) [expr {$nr - 1 - $r}]
            if {($nr - 1 - $r) % 2 == 0} { incr up($s) }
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
    # The channels of upside-down rows sit off the upright rows' pitch, and
    # a mask shift moves the two ways differently, so each way up needs as
    # many A as B units.
    if {$up(A) != $up(B)} {
        error "$cell: ROWS: the upright rows (1st, 3rd, ... from the bottom) hold $up(A) A and $up(B) B units; rows alternate upside down, and each way up needs as many A as B"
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

    # Bus slots over the diffusion, in the unit's own y
    set bpitch [expr {$bus + [rostercells::rule met3.2]}]
    set slots {}
    for {set k 0} {$k < [llength $buses]} {incr k} {
        lappend slots [list [expr {$k * $bpitch}] [expr {$k * $bpitch + $bus}]]
    }
    set gate_end [expr {$gmid - $via1 / 2 - 40}]
    set source_end [expr {$smid + $via1 / 2 + 40}]
    set ry0 [expr {min($uby0, $gate_end, 0)}]
    set ry1 [expr {max($uby1, [lindex $slots end 1], $dy1, $source_end)}]

    # Rows from the bottom, row 0 (dummies) upside down, then alternating
    set px [expr {$x1 - $x0 + $gap}]
    set py [expr {$ry1 - $ry0 + $clear}]
    set ncol [expr {$nc + 2}]
    set nrow [expr {$nr + 2}]
    set ox {}
    for {set i 0} {$i < $ncol} {incr i} { lappend ox [expr {$i * $px - $x0}] }
    for {set r 0} {$r < $nrow} {incr r} {
        set flip($r) [expr {$r % 2 ? 1 : -1}]
        set oy($r) [expr {$r * $py + ($flip($r) > 0 ? -$ry0 : $ry1)}]
    }

    # Bus spans in each active row, in the cell's y
    for {set r 1} {$r <= $nr} {incr r} {
        set k 0
        foreach b [row_buses $r] {
            lassign [lindex $slots $k] b0 b1
            set lspan($r,$b) [list $b0 $b1]
            set band($r,$b) [lsort -integer [list [at $oy($r) $flip($r) $b0] [at $oy($r) $flip($r) $b1]]]
            incr k
        }
    }

    # Join lines beside the array, outward G S D, A on the left and B on
    # the right; a tap line outside each side's lines
    set xl [expr {[lindex $ox 0] + $ubx0}]
    set xr [expr {[lindex $ox end] + $ubx1}]
    set j 0
    foreach b {GA S DA} {
        set hi [expr {$xl - $clear - $j * ($strap + $clear)}]
        set line(L$b) [list [expr {$hi - $strap}] $hi]
        incr j
    }
    set bline1 [expr {$xl - $clear - $j * ($strap + $clear)}]
    set bline0 [expr {$bline1 - $bus}]
    set j 0
    foreach b {GB S DB} {
        set lo [expr {$xr + $clear + $j * ($strap + $clear)}]
        set line(R$b) [list $lo [expr {$lo + $strap}]]
        incr j
    }
    set bright0 [expr {$xr + $clear + $j * ($strap + $clear)}]
    set bright1 [expr {$bright0 + $bus}]

    # Bus ends: 100 nm past its own outer line (met3 around the via2), else
    # the array's edge, so that no bus crosses the other side's lines
    set reach(GA) [list [expr {[lindex $line(LGA) 0] - 100}] $xr]
    set reach(DA) [list [expr {[lindex $line(LDA) 0] - 100}] $xr]
    set reach(GB) [list $xl [expr {[lindex $line(RGB) 1] + 100}]]
    set reach(DB) [list $xl [expr {[lindex $line(RDB) 1] + 100}]]
    set reach(S) [list [expr {[lindex $line(LS) 0] - 100}] [expr {[lindex $line(RS) 1] + 100}]]

    rostercells::begin $name
    set tb0 {}
    set tb1 {}
    for {set r 0} {$r < $nrow} {incr r} {
        set y $oy($r)
        set f $flip($r)
        set orient [expr {$f < 0 ? "v" : ""}]
        set active [expr {$r >= 1 && $r <= $nr}]
        set pattern [expr {$active ? [lindex $rows [expr {$nr - $r}]] : ""}]
        for {set i 0} {$i < $ncol} {incr i} {
            set x [lindex $ox $i]
            rostercells::place $unit $orient $x $y
            if {!$active || $i == 0 || $i == $ncol - 1} {
                rostercells::match::tie_dummy $un $x $y $f
                continue
            }
            set side [string index $pattern [expr {$i - 1}]]
            set cg [expr {$x + $x0 + [rostercells::match::mid 0 $xdum]}]
            set cs [expr {$x + $x1 - [rostercells::match::mid 0 $xdum]}]
            set cd [expr {$x + [rostercells::match::mid $dx0 $dx1]}]

            # Straps, each from its via1 or drain bar to its own bus only
            lassign $lspan($r,G$side) gb0 gb1
            lassign $lspan($r,D$side) db0 db1
            lassign $lspan($r,S) sb0 sb1
            set gate_head [expr {$gmid + $via1 / 2 + 40}]
            set source_foot [expr {$smid - $via1 / 2 - 40}]
            foreach {c lo hi} [list \
                $cg [expr {min($gate_end, $gb0)}] [expr {max($gate_head, $gb1)}] \
                $cd [expr {min($dy0, $db0)}] [expr {max($dy1, $db1)}] \
                $cs [expr {min($source_foot, $sb0)}] [expr {max($source_end, $sb1)}]] {
                rostercells::rect met2 [expr {$c - $hs}] [at $y $f $lo] [expr {$c + $hs}] [at $y $f $hi]
            }

            # The gate strip is narrower than a via1: a met1 pad holds it.
            rostercells::rect met1 [expr {$cg - $via1 / 2 - $m1}] [at $y $f [expr {$gmid - $via1 / 2}]] \
                [expr {$cg + $via1 / 2 + $m1}] [at $y $f [expr {$gmid + $via1 / 2}]]
            rostercells::wire::via1_at $cg [at $y $f $gmid]
            rostercells::rect met1 [expr {$x + $sx1 - 50}] [at $y $f $sy0] [expr {$cs + $via1 / 2 + $m1}] [at $y $f $sy1]
            rostercells::wire::via1_at $cs [at $y $f $smid]
            foreach {c b} [list $cg G$side $cd D$side $cs S] {
                rostercells::wire::via2_at $c [at $y $f [rostercells::match::mid {*}$lspan($r,$b)]]
            }
        }

        # Tap strips across the gaps, and out to the tap lines
        set t0 [at $y $f $by0]
        set t1 [at $y $f $by1]
        for {set i 0} {$i < $ncol - 1} {incr i} {
            lassign [rostercells::match::port $un B [lindex $ox $i]] - - fa -
            lassign [rostercells::match::port $un B [lindex $ox [expr {$i + 1}]]] fb - - -
            rostercells::rect met1 $fa $t0 $fb $t1
        }
        lassign [rostercells::match::port $un B [lindex $ox 0]] tx0 - - -
        lassign [rostercells::match::port $un B [lindex $ox end]] - - tx1 -
        rostercells::rect met1 $bline0 $t0 [expr {$tx0 + 50}] $t1
        rostercells::rect met1 [expr {$tx1 - 50}] $t0 $bright1 $t1
        set tb0 [expr {$tb0 eq "" ? min($t0, $t1) : min($tb0, $t0, $t1)}]
        set tb1 [expr {$tb1 eq "" ? max($t0, $t1) : max($tb1, $t0, $t1)}]
        if {$active} {
            foreach b $buses {
                lassign $reach($b) bx0 bx1
                lassign $band($r,$b) b0 b1
                rostercells::rect metal3 $bx0 $b0 $bx1 $b1
            }
        }
    }

    # Join lines: each over its own bus in every active row, a via2 on each
    foreach key [array names line] {
        set b [string range $key 1 end]
        lassign $line($key) lx0 lx1
        set ly0 {}
        set ly1 {}
        for {set r 1} {$r <= $nr} {incr r} {
            lassign $band($r,$b) b0 b1
            set ly0 [expr {$ly0 eq "" ? $b0 : min($ly0, $b0)}]
            set ly1 [expr {$ly1 eq "" ? $b1 : max($ly1, $b1)}]
            rostercells::wire::via2_at [rostercells::match::mid $lx0 $lx1] \
                [at $oy($r) $flip($r) [rostercells::match::mid {*}$lspan($r,$b)]]
        }
        rostercells::rect met2 $lx0 $ly0 $lx1 $ly1
        set span($key) [list $lx0 $ly0 $lx1 $ly1]
    }
    rostercells::rect met1 $bline0 $tb0 $bline1 $tb1
    rostercells::rect met1 $bright0 $tb0 $bright1 $tb1

    # One n-well over the whole array of a p pair
    if {$kind eq "p"} {
        lassign [dict get $un nwell] nx0 ny0 nx1 ny1
        set ys {}
        for {set r 0} {$r < $nrow} {incr r} {
            lappend ys [at $oy($r) $flip($r) $ny0] [at $oy($r) $flip($r) $ny1]
        }
        set ys [lsort -integer $ys]
        rostercells::rect nwell [expr {[lindex $ox 0] + $nx0}] [lindex $ys 0] \
            [expr {[lindex $ox end] + $nx1}] [lindex $ys end]
    }

    # Ports on the join lines
    set i 0
    foreach {pname key} {DA LDA DB RDB GA LGA GB RGB S LS} {
        incr i
        rostercells::pin $pname $i metal2 {*}$span($key)
    }
    rostercells::pin B 6 metal1 $bline0 $tb0 $bline1 $tb1
    rostercells::finish $name
    return $name
}

# Cell y of a unit's own Y, for a unit at OY, upright (FLIP 1) or not (-1)
proc rostercells::centroid::at {oy flip y} {
    return [expr {$oy + $flip * $y}]
}
