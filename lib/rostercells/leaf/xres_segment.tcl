# xres_segment: one sky130_fd_pr__res_xhigh_po segment (2 kOhm/sq p+ poly),
# of a kit width W and body length L, drawn upright. Its two heads (poly
# resistor contacts, Magic type xpc) carry li, mcon and met1: A below, B
# above. A p+ substrate tap of its own runs up the left side on a met1 strip,
# SUB, so that a segment is tied alone and in a ladder.
#
#   xres_segment W L ?NAME?    W in um, one of 0.35 0.69 1.41 2.85 5.73;
#                              L in um, 0.51 to 200; NAME defaults to xres_segment
#
# L is the kit's l, the length that Magic extracts and the schematic states.
# Magic extracts l as the drawn 2 kOhm/sq poly (type uhrpoly) plus 0.16 um,
# so the body is drawn L - 0.16 um long, as the kit's own generator does.
# Magic's type xhrpoly is the 300 Ohm/sq res_high_po: this cell paints uhrpoly.
# The upper bound is the project's: at W = 0.35 um a 200 um segment is about
# 1.5 MOhm, the whole LDO ladder; longer is the ladder tiler's business.

namespace eval rostercells {}

# xres_segment_l_min: the least L in nm. The kit's is 0.5 um, but Magic
# holds the drawn body (L - 0.16 um) to its uhrpoly width rule, 0.35 um
# (P+ poly.1a, the least kit width): so 0.51 um.
proc rostercells::xres_segment_l_min {} {
    return [expr {max([rule xres.l_min], [lindex [rule xres.w] 0] + [rule xres.l_delta])}]
}

# Checks the arguments and returns the geometry as a dict, in nm.
proc rostercells::xres_segment_geometry {args} {
    set cell xres_segment
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "$cell: usage: xres_segment W L ?NAME? (an argument is missing or extra)"
    }
    lassign $args wa la
    set w [xres_width $cell $wa]
    set l [length_nm $cell L $la [xres_segment_l_min] [rule own.xres_l_max]]
    set name [cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : $cell}]]

    # Drawn body, and each head: the contact slot (licon.1c) with li.5
    # of li and poly beyond it at both ends.
    set lb [expr {$l - [rule xres.l_delta]}]
    set head [expr {[rule licon.1c] + 2 * [rule li.5]}]
    # Tap strip: contact, tap around it, poly.9 from the resistor.
    set tw [expr {[rule licon.1] + 2 * [rule licon.7]}]
    set tx1 [expr {-[rule poly.9]}]
    set tx0 [expr {$tx1 - $tw}]
    set y0 [expr {-$head}]
    set y1 [expr {$lb + $head}]
    # The tap strip's contact column and its met1 (port SUB), met1.5 around.
    set cx [expr {$tx0 + [rule licon.7]}]
    set cz0 [expr {$y0 + [rule licon.7]}]
    set cz1 [expr {$y1 - [rule licon.7]}]
    set sub [list [expr {$cx - [rule met1.5]}] [expr {$cz0 - [rule met1.5]}] \
        [expr {$cx + [rule licon.1] + [rule met1.5]}] [expr {$cz1 + [rule met1.5]}]]
    return [dict create name $name w $w l $l lb $lb head $head \
        tx0 $tx0 tx1 $tx1 y0 $y0 y1 $y1 cx $cx cz0 $cz0 cz1 $cz1 sub $sub]
}

# xres_segment_pitch W: the least x pitch in nm at which segments of width W
# um stand side by side: the next one's tap poly.9 from this resistor. Magic
# merges neighbours' resistor implants (URPM) closer than 0.84 um in its GDS.
proc rostercells::xres_segment_pitch {w} {
    set g [xres_segment_geometry $w [expr {[xres_segment_l_min] / 1000.0}]]
    return [expr {[dict get $g w] + [rule poly.9] - [dict get $g tx0]}]
}

proc rostercells::xres_segment {args} {
    set g [xres_segment_geometry {*}$args]
    dict with g {}
    begin $name

    # Body and heads. An xpc head is the resistor's contact: poly and li in one.
    rect uhrpoly 0 0 $w $lb
    rect xpc 0 $y0 $w 0
    rect xpc 0 $lb $w $y1

    # mcon over each head, met1 over the head (met1.5 on every side).
    set in [rule met1.5]
    set mx [contacts $in [expr {$w - $in}] [rule mcon.1] [rule mcon.2]]
    foreach {hy0 hy1} [list $y0 0 $lb $y1] {
        foreach y [contacts [expr {$hy0 + $in}] [expr {$hy1 - $in}] [rule mcon.1] [rule mcon.2]] {
            foreach x $mx {
                rect mcon $x $y [expr {$x + [rule mcon.1]}] [expr {$y + [rule mcon.1]}]
            }
        }
        rect met1 0 $hy0 $w $hy1
    }

    # Substrate tap: a thick-oxide p+ strip up the left side, contacts, li,
    # mcon and met1.
    set cut [rule licon.1]
    rect mvpsd $tx0 $y0 $tx1 $y1
    foreach y [contacts $cz0 $cz1 $cut [rule licon.2]] {
        rect mvpsc $cx $y [expr {$cx + $cut}] [expr {$y + $cut}]
    }
    rect li $cx [expr {$cz0 - [rule li.5]}] [expr {$cx + $cut}] [expr {$cz1 + [rule li.5]}]
    foreach y [contacts $cz0 $cz1 [rule mcon.1] [rule mcon.2]] {
        rect mcon $cx $y [expr {$cx + $cut}] [expr {$y + $cut}]
    }
    lassign $sub sx0 sy0 sx1 sy1
    rect met1 $sx0 $sy0 $sx1 $sy1

    # Ports, in the order A B SUB (the kit's r0 r1 sub).
    pin A 1 met1 0 $y0 $w 0
    pin B 2 met1 0 $lb $w $y1
    pin SUB 3 met1 $sx0 $sy0 $sx1 $sy1
    finish $name
    return $name
}
