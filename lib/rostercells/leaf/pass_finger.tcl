# pass_finger: one pfet_g5v0d10v5 finger, L = 0.5 um, W a parameter.
# Source (left) and drain (right) on vertical met1 strips, the gate contact
# below on a met1 strip, and a body tap of its own (n+ in the n-well) above
# on a separate met1 strip. Fingers placed at pass_finger_pitch abut: their
# n-wells, gate strips, taps and body strips merge.
#
#   pass_finger W ?NAME?     W in um; NAME defaults to pass_finger

namespace eval rostercells {}

# Checks the arguments and returns the geometry as a dict, in nm.
proc rostercells::pass_finger_geometry {args} {
    set cell pass_finger
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "$cell: usage: pass_finger W ?NAME? (W missing or extra arguments)"
    }
    set w [length_nm $cell W [lindex $args 0] [rule difftap.2] [rule own.w_max]]
    set name [cell_name $cell [expr {[llength $args] == 2 ? [lindex $args 1] : $cell}]]
    set l [rule poly.13]
    # Source and drain: contact to gate, contact, diffusion beyond contact.
    set sd [expr {[rule licon.11] + [rule licon.1] + [rule licon.5a]}]
    set xd [expr {2 * $sd + $l}]
    set half [expr {[rule difftap.15a] / 2}]
    return [dict create name $name w $w l $l sd $sd xd $xd \
        x0 [expr {-$half}] x1 [expr {$xd + $half}] \
        pitch [expr {$xd + 2 * $half}]]
}

# pass_finger_pitch W: the abutment pitch in nm of a finger of width W um.
proc rostercells::pass_finger_pitch {w} {
    return [dict get [pass_finger_geometry $w] pitch]
}

proc rostercells::pass_finger {args} {
    set g [pass_finger_geometry {*}$args]
    dict with g {}
    begin $name

    set cut [rule licon.1]
    # Diffusion and gate.
    rect mvpdiff 0 0 $xd $w
    rect mvpfet $sd 0 [expr {$sd + $l}] $w

    # Source and drain contact columns: licon, li, mcon, met1.
    set ly [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] $cut [rule licon.2]]
    set my [contacts [rule licon.5c] [expr {$w - [rule licon.5c]}] [rule mcon.1] [rule mcon.2]]
    set liy0 [expr {min([lindex $ly 0], [lindex $my 0]) - [rule li.5]}]
    set liy1 [expr {max([lindex $ly end], [lindex $my end]) + $cut + [rule li.5]}]
    set sx [rule licon.5a]
    set dx [expr {$sd + $l + [rule licon.11]}]
    # met1 strips 290 nm wide so that a via1 (260 nm) lands with met1 around it.
    set m1side [expr {(290 - $cut) / 2}]
    foreach cx [list $sx $dx] {
        foreach y $ly { rect mvpdc $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        rect li $cx $liy0 [expr {$cx + $cut}] $liy1
        foreach y $my { rect mcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}] }
        rect met1 [expr {$cx - $m1side}] 0 [expr {$cx + $cut + $m1side}] $w
    }

    # Gate: poly down past the diffusion to a poly contact, li pad, mcon,
    # and a met1 strip across the cell's pitch.
    # licon.9: poly contact to p+ diffusion (235 nm, wider than licon.14).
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

    # Body tap: n+ strip across the pitch, contacts, li, mcon, met1.
    set ty0 [expr {$w + [rule difftap.3]}]
    set ty1 [expr {$ty0 + $cut + 2 * [rule licon.7]}]
    set cy0 [expr {$ty0 + [rule licon.7]}]
    set cy1 [expr {$cy0 + $cut}]
    rect mvnsd $x0 $ty0 $x1 $ty1
    lassign [tap_strip mvnsc $x0 $x1 $cy0] by0 by1

    # One n-well around diffusion and tap, wide enough for the tap's rule.
    set nw [rule difftap.19]
    rect nwell [expr {$x0 - $nw}] [expr {-[rule difftap.17]}] [expr {$x1 + $nw}] [expr {$ty1 + $nw}]

    # Ports, in the order D G S B.
    pin D 1 met1 [expr {$dx - $m1side}] 0 [expr {$dx + $cut + $m1side}] $w
    pin G 2 met1 $x0 $gy0 $x1 $gy1
    pin S 3 met1 [expr {$sx - $m1side}] 0 [expr {$sx + $cut + $m1side}] $w
    pin B 4 met1 $x0 $by0 $x1 $by1
    finish $name
    return $name
}
