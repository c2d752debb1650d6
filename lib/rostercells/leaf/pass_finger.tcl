#---------------------------------------------------------------
# pass_finger.tcl --- one thick-oxide pass pfet finger
#---------------------------------------------------------------
# The finger is symmetric about its gate, so a mirrored copy whose strip
# centre lands on this one's shares that source or drain strip (the pass
# array does this). The body tap's cuts stay between the two strip centres
# to keep them licon.2 clear of a sharing neighbour's cuts.

namespace eval rostercells {}

# Arguments checked, geometry in nm
proc rostercells::pass_finger_geometry {args} {
    set cell pass_finger
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "$cell: usage: pass_finger W ?NAME? (W missing or extra arguments)"
    }
    set w [length_nm $cell W [lindex $args 0] [rule difftap.2] [rule own.w_max]]
    set name [cell_name $cell [expr {[llength $args] == 2 ? [lindex $args 1] : $cell}]]
    set l [rule poly.13]
    set sd [expr {[rule licon.11] + [rule licon.1] + [rule licon.5a]}]
    set xd [expr {2 * $sd + $l}]
    set half [expr {[rule difftap.15a] / 2}]
    return [dict create name $name w $w l $l sd $sd xd $xd \
        x0 [expr {-$half}] x1 [expr {$xd + $half}]]
}

proc rostercells::pass_finger {args} {
    set g [pass_finger_geometry {*}$args]
    dict with g {}
    begin $name
    set cut [rule licon.1]

    # Diffusion and gate
    rect mvpdiff 0 0 $xd $w
    rect mvpfet $sd 0 [expr {$sd + $l}] $w

    # Source and drain columns
    set ly [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] $cut [rule licon.2]]
    set my [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] [rule mcon.1] [rule mcon.2]]
    set liy0 [expr {min([lindex $ly 0], [lindex $my 0]) - [rule li.5]}]
    set liy1 [expr {max([lindex $ly end], [lindex $my end]) + $cut + [rule li.5]}]
    set sx [rule licon.5a]
    set dx [expr {$sd + $l + [rule licon.11]}]
    # met1 strips are 290 nm wide so that a via1 (260 nm) lands inside them
    set m1side [expr {(290 - $cut) / 2}]
    foreach cx [list $sx $dx] {
        foreach y $ly { rect mvpdc $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        rect li $cx $liy0 [expr {$cx + $cut}] $liy1
        foreach y $my { rect mcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        rect met1 [expr {$cx - $m1side}] 0 [expr {$cx + $cut + $m1side}] $w
    }

    # Gate contact and strip
    # licon.9, poly contact to p+ diffusion, is wider than licon.14
    set pcy1 [expr {-max([rule licon.14], [rule licon.9])}]
    set pcy0 [expr {$pcy1 - $cut}]
    set pcx0 [expr {$sd + [snap_down [expr {($l - $cut) / 2}]]}]
    rect poly $sd [expr {$pcy0 - [rule licon.8]}] [expr {$sd + $l}] 0
    rect poly $sd $w [expr {$sd + $l}] [expr {$w + [rule poly.8]}]
    rect pc $pcx0 $pcy0 [expr {$pcx0 + $cut}] $pcy1
    rect li [expr {$pcx0 - [rule li.5]}] [expr {$pcy0 - 20}] \
        [expr {$pcx0 + $cut + [rule li.5]}] [expr {$pcy1 + 20}]
    rect mcon $pcx0 $pcy0 [expr {$pcx0 + $cut}] $pcy1
    set gy0 [expr {$pcy0 - [rule met1.4]}]
    set gy1 [expr {$pcy1 + [rule met1.4]}]
    rect met1 $x0 $gy0 $x1 $gy1

    # Body tap
    set ty0 [expr {$w + [rule difftap.3]}]
    set ty1 [expr {$ty0 + $cut + 2 * [rule licon.7]}]
    set cy0 [expr {$ty0 + [rule licon.7]}]
    rect mvnsd $x0 $ty0 $x1 $ty1
    lassign [tap_strip mvnsc [expr {$sx + $cut / 2}] [expr {$dx + $cut / 2}] $cy0] by0 by1
    rect li $x0 $cy0 $x1 [expr {$cy0 + $cut}]
    rect met1 $x0 $by0 $x1 $by1

    # n-well around diffusion and tap
    set nw [rule difftap.19]
    rect nwell [expr {$x0 - $nw}] [expr {-[rule difftap.17]}] [expr {$x1 + $nw}] [expr {$ty1 + $nw}]

    # Ports
    pin D 1 met1 [expr {$dx - $m1side}] 0 [expr {$dx + $cut + $m1side}] $w
    pin G 2 met1 $x0 $gy0 $x1 $gy1
    pin S 3 met1 [expr {$sx - $m1side}] 0 [expr {$sx + $cut + $m1side}] $w
    pin B 4 met1 $x0 $by0 $x1 $by1
    finish $name
    return $name
}
