# nmos_unit, pmos_unit: one g5v0d10v5 unit of NF fingers of width W and
# length L on one diffusion (source, drain, source ... from the left), with a
# dummy finger on its own diffusion at each end. A dummy's gate, source and
# drain all go to the body rail B, so LVS drops it.
#
#   nmos_unit W L NF ?NAME?      W, L in um; NF fingers
#   pmos_unit W L NF ?NAME?
#
# Rows, bottom to top: gate met1 strip G over a poly bar joining the gates;
# the diffusion with a met1 strip on every source and drain; the drain bus on
# met2 (via1 on each drain strip); the source bus on met1; the body tap and
# its met1 strip B. A pmos_unit lies in one n-well with its tap.

namespace eval rostercells {}

# Checks the arguments and returns the geometry as a dict, in nm.
proc rostercells::mos_unit_geometry {kind args} {
    set cell ${kind}mos_unit
    if {$kind ni {n p}} {
        error "mos_unit: kind = '$kind' is not n or p"
    }
    if {[llength $args] < 3 || [llength $args] > 4} {
        error "$cell: usage: $cell W L NF ?NAME? (an argument is missing or extra)"
    }
    lassign $args wa la nfa
    set w [length_nm $cell W $wa [rule difftap.2] [rule own.w_max]]
    set l [length_nm $cell L $la [rule poly.13] [rule own.l_max]]
    set nf [count $cell NF $nfa 1 [rule own.nf_max]]
    set name [cell_name $cell [expr {[llength $args] == 4 ? [lindex $args 3] : $cell}]]
    set sdout [expr {[rule licon.11] + [rule licon.1] + [rule licon.5a]}]
    set sdin [expr {2 * [rule licon.11] + [rule licon.1]}]
    set xm [expr {2 * $sdout + $nf * $l + ($nf - 1) * $sdin}]
    set xdum [expr {2 * $sdout + $l}]
    set gap [rule difftap.15a]
    return [dict create kind $kind name $name w $w l $l nf $nf \
        sdout $sdout sdin $sdin xm $xm xdum $xdum \
        x0 [expr {-$gap - $xdum}] x1 [expr {$xm + $gap + $xdum}]]
}

proc rostercells::nmos_unit {args} { return [mos_unit n {*}$args] }
proc rostercells::pmos_unit {args} { return [mos_unit p {*}$args] }

proc rostercells::mos_unit {kind args} {
    set g [mos_unit_geometry $kind {*}$args]
    dict with g {}
    begin $name
    set cut [rule licon.1]
    set diff [expr {$kind eq "n" ? "mvndiff" : "mvpdiff"}]
    set fet [expr {$kind eq "n" ? "mvnfet" : "mvpfet"}]
    set dcon [expr {$kind eq "n" ? "mvndc" : "mvpdc"}]
    set tap [expr {$kind eq "n" ? "mvpsd" : "mvnsd"}]
    set tcon [expr {$kind eq "n" ? "mvpsc" : "mvnsc"}]
    set m1side [expr {(290 - $cut) / 2}]

    # Contact rows in y, shared by every source and drain column.
    set ly [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] $cut [rule licon.2]]
    set my [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] [rule mcon.1] [rule mcon.2]]
    set liy0 [expr {min([lindex $ly 0], [lindex $my 0]) - [rule li.5]}]
    set liy1 [expr {max([lindex $ly end], [lindex $my end]) + $cut + [rule li.5]}]

    # Heights above the diffusion: source bus, dummy gate contact, tap.
    set sb0 [expr {$w + [rule met1.2]}]
    set sb1 [expr {$sb0 + 290}]
    set pcgap [expr {max([rule licon.14], [rule licon.9])}]
    set dpc0 [expr {$w + $pcgap}]
    set dpc1 [expr {$dpc0 + $cut}]
    set dpoly1 [expr {$dpc1 + [rule licon.8]}]
    set ty0 [expr {max($dpoly1 + [rule poly.5], $dpc1 + $pcgap, $sb1 + [rule met1.2] - [rule licon.7] + [rule met1.4], $w + [rule difftap.15b])}]
    set ty1 [expr {$ty0 + $cut + 2 * [rule licon.7]}]
    set cy0 [expr {$ty0 + [rule licon.7]}]
    set cy1 [expr {$cy0 + $cut}]

    # Main diffusion and gates.
    rect $diff 0 0 $xm $w
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k == 0} {
            lappend cols [rule licon.5a]
        } else {
            set gx [expr {$sdout + ($k - 1) * ($l + $sdin)}]
            lappend cols [expr {$gx + $l + [rule licon.11]}]
        }
    }
    set pcy1 [expr {-$pcgap}]
    set pcy0 [expr {$pcy1 - $cut}]
    set pcxs {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$sdout + $k * ($l + $sdin)}]
        rect $fet $gx 0 [expr {$gx + $l}] $w
        rect poly $gx $w [expr {$gx + $l}] [expr {$w + [rule poly.8]}]
        rect poly $gx [expr {-[rule poly.8]}] [expr {$gx + $l}] 0
        set pcx [expr {$gx + [snap_down [expr {($l - $cut) / 2}]]}]
        lappend pcxs $pcx
        rect pc $pcx $pcy0 [expr {$pcx + $cut}] $pcy1
        rect mcon $pcx $pcy0 [expr {$pcx + $cut}] $pcy1
    }
    # Poly bar joining the gates below the diffusion (poly.4 keeps it off).
    rect poly $sdout [expr {$pcy0 - [rule licon.8]}] \
        [expr {$sdout + ($nf - 1) * ($l + $sdin) + $l}] [expr {-[rule poly.8]}]
    rect li [expr {[lindex $pcxs 0] - [rule li.5]}] [expr {$pcy0 - 20}] \
        [expr {[lindex $pcxs end] + $cut + [rule li.5]}] [expr {$pcy1 + 20}]
    set gy0 [expr {$pcy0 - [rule met1.4]}]
    set gy1 [expr {$pcy1 + [rule met1.4]}]
    rect met1 $x0 $gy0 $x1 $gy1

    # Source and drain columns.
    set vy1 [expr {$w - [rule met1.4]}]
    set vy0 [expr {$vy1 - 260}]
    set dxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [lindex $cols $k]
        foreach y $ly { rect $dcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        rect li $cx $liy0 [expr {$cx + $cut}] $liy1
        foreach y $my { rect mcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        set mx0 [expr {$cx - $m1side}]
        set mx1 [expr {$cx + $cut + $m1side}]
        if {$k % 2 == 0} {
            rect met1 $mx0 0 $mx1 $sb1
        } else {
            rect met1 $mx0 0 $mx1 $w
            rect via1 [expr {$mx0 + 15}] $vy0 [expr {$mx1 - 15}] $vy1
            lappend dxs [list $mx0 $mx1]
        }
    }
    # Source bus (met1) over the source columns.
    set s0 [expr {[lindex $cols 0] - $m1side}]
    set slast [lindex $cols [expr {$nf % 2 == 0 ? $nf : $nf - 1}]]
    rect met1 $s0 $sb0 [expr {$slast + $cut + $m1side}] $sb1
    # Drain bus (met2) over the drain columns, past the vias by via.5a.
    set db0 [expr {[lindex $dxs 0 0] + 15 - 30}]
    set db1 [expr {[lindex $dxs end 1] - 15 + 30}]
    rect met2 $db0 [expr {$vy0 - 15}] $db1 [expr {$vy1 + 15}]

    # Dummy fingers, one each side, on their own diffusion; gate contact
    # above, and li joining gate, source and drain to the body tap.
    foreach ix [list $x0 [expr {$xm + [rule difftap.15a]}]] {
        rect $diff $ix 0 [expr {$ix + $xdum}] $w
        set gx [expr {$ix + $sdout}]
        rect $fet $gx 0 [expr {$gx + $l}] $w
        rect poly $gx [expr {-[rule poly.8]}] [expr {$gx + $l}] 0
        rect poly $gx $w [expr {$gx + $l}] $dpoly1
        set pcx [expr {$gx + [snap_down [expr {($l - $cut) / 2}]]}]
        rect pc $pcx $dpc0 [expr {$pcx + $cut}] $dpc1
        set ca [expr {$ix + [rule licon.5a]}]
        set cb [expr {$gx + $l + [rule licon.11]}]
        foreach cx [list $ca $cb] {
            foreach y $ly { rect $dcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
            rect li $cx $liy0 [expr {$cx + $cut}] $cy1
        }
        rect li $ca [expr {$dpc0 - 20}] [expr {$cb + $cut}] $cy1
    }

    # Body tap strip across the unit.
    rect $tap $x0 $ty0 $x1 $ty1
    lassign [tap_strip $tcon $x0 $x1 $cy0] by0 by1

    if {$kind eq "p"} {
        set nw [rule difftap.19]
        rect nwell [expr {$x0 - $nw}] [expr {-[rule difftap.17]}] [expr {$x1 + $nw}] [expr {$ty1 + $nw}]
    }

    # Ports, in the order D G S B.
    pin D 1 met2 $db0 [expr {$vy0 - 15}] $db1 [expr {$vy1 + 15}]
    pin G 2 met1 $x0 $gy0 $x1 $gy1
    pin S 3 met1 $s0 $sb0 [expr {$slast + $cut + $m1side}] $sb1
    pin B 4 met1 $x0 $by0 $x1 $by1
    finish $name
    return $name
}
