# passarray::build N W ?NAME?
#
# N pass fingers (pass_finger, W um, L 0.5 um) side by side at their
# abutment pitch, with their buses:
#   gate G   the fingers' met1 gate strips, abutted into one strip
#   body B   the fingers' met1 tap strips, abutted into one strip
#   source S a met2 strap on each source strip (via1 along its length) down
#            to a met2 bus below the array
#   drain D  a met2 strap on each drain strip (via1 along its length) up to
#            a met2 bus above the array
# The whole sits in one n-well with an n-tap ring on the body net (the body
# is biased apart from VIN, so the well carries nothing else), and a p-tap
# ring outside it on VSS. Cells written: NAME_core (fingers and buses),
# NAME_nring (with the n ring), NAME (with the p ring). Ports D G S B VSS.
#
# Buses carry the LDO's 10 mA (kit's DC average limits at Tj 90 C, from the
# kit's technology LEF: met2 2.8 mA/um, via1 0.29 mA a via), with a margin
# of 2 for 125 C:
#   bus width  >= 2 x 10 mA / 2.8 mA/um = 7.2 um (met2)
#   vias       >= 2 x 10 mA / N / 0.29 mA on each strap (checked, else an error)

namespace eval rostercells::passarray {
    variable i_max_ma 10.0
    variable margin 2.0
    variable j_met2_ma_um 2.8
    variable i_via1_ma 0.29
}

proc rostercells::passarray::parse {args} {
    set cell passarray::build
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "$cell: usage: passarray::build N W ?NAME? (N or W missing, or extra arguments)"
    }
    lassign $args na wa
    set n [rostercells::count $cell N $na 1 256]
    set w [rostercells::length_nm $cell W $wa [rostercells::rule difftap.2] [rostercells::rule own.w_max]]
    set name [rostercells::cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : "passarray_$n"}]]
    # Vias a strap holds: one column along the strip, 30 nm in from its ends.
    variable i_max_ma
    variable margin
    variable i_via1_ma
    set size $rostercells::wire::via1_size
    set nv [expr {($w - 60 - $size) / $rostercells::wire::via1_pitch + 1}]
    set needed [expr {int(ceil($margin * $i_max_ma / $n / $i_via1_ma))}]
    if {$nv < $needed} {
        error "$cell: W = $wa um holds $nv via1 a strap, fewer than the $needed that [format %g $i_max_ma] mA needs over N = $n fingers"
    }
    return [dict create n $n w $w name $name]
}

# tag W: a width in nm as a name part, 10000 -> 10, 420 -> 0p42.
proc rostercells::passarray::tag {w} {
    return [string map {. p} [format %g [expr {$w / 1000.0}]]]
}

proc rostercells::passarray::build {args} {
    variable i_max_ma
    variable margin
    variable j_met2_ma_um
    variable i_via1_ma
    set p [parse {*}$args]
    dict with p {}
    set wum [expr {$w / 1000.0}]

    # The finger, drawn once under a name that says its width.
    set finger pass_finger_w[tag $w]
    rostercells::pass_finger $wum $finger
    set g [rostercells::pass_finger_geometry $wum]
    set pitch [dict get $g pitch]
    set sd [dict get $g sd]
    set l [dict get $g l]
    set cut [rostercells::rule licon.1]
    set m1side [expr {(290 - $cut) / 2}]
    set sx0 [expr {[rostercells::rule licon.5a] - $m1side}]
    set dx0 [expr {$sd + $l + [rostercells::rule licon.11] - $m1side}]
    set stripw 290

    # Bus width from the current density; vias needed on each strap.
    set busw [expr {int(ceil($margin * $i_max_ma / $j_met2_ma_um * 1000.0 / 5.0)) * 5}]

    set core ${name}_core
    rostercells::begin $core
    for {set i 0} {$i < $n} {incr i} {
        rostercells::ring::place $finger {} [expr {$i * $pitch}] 0
    }
    set sbus1 [expr {-600}]
    set sbus0 [expr {$sbus1 - $busw}]
    set dbus0 [expr {$w + 140 + 600}]
    set dbus1 [expr {$dbus0 + $busw}]
    for {set i 0} {$i < $n} {incr i} {
        set xs [expr {$i * $pitch + $sx0}]
        set xd [expr {$i * $pitch + $dx0}]
        # Source: vias along the strip, strap down to the bus.
        rostercells::wire::via1_grid $xs 30 [expr {$xs + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 $xs $sbus1 [expr {$xs + $stripw}] $w
        # Drain: vias along the strip, strap up to the bus.
        rostercells::wire::via1_grid $xd 30 [expr {$xd + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 $xd 0 [expr {$xd + $stripw}] $dbus1
    }
    # Buses: met2, busw wide, across the array (see the header for the width).
    set bx0 $sx0
    set bx1 [expr {($n - 1) * $pitch + $dx0 + $stripw}]
    rostercells::rect met2 $bx0 $sbus0 $bx1 $sbus1
    rostercells::rect met2 $bx0 $dbus0 $bx1 $dbus1

    # Ports: the buses and the abutted gate and body strips.
    set x0 [dict get $g x0]
    set x1 [expr {($n - 1) * $pitch + [dict get $g x1]}]
    set pcy1 [expr {-max([rostercells::rule licon.14], [rostercells::rule licon.9])}]
    set gy0 [expr {$pcy1 - $cut - [rostercells::rule met1.4]}]
    set gy1 [expr {$pcy1 + [rostercells::rule met1.4]}]
    set cy0 [expr {$w + [rostercells::rule difftap.3] + [rostercells::rule licon.7]}]
    set by0 [expr {$cy0 - [rostercells::rule met1.4]}]
    set by1 [expr {$cy0 + $cut + [rostercells::rule met1.4]}]
    rostercells::pin D 1 met2 $bx0 $dbus0 $bx1 $dbus1
    rostercells::pin G 2 met1 $x0 $gy0 $x1 $gy1
    rostercells::pin S 3 met2 $bx0 $sbus0 $bx1 $sbus1
    rostercells::pin B 4 met1 $x0 $by0 $x1 $by1
    rostercells::finish $core

    rostercells::ring::around $core n -net B -name ${name}_nring
    rostercells::ring::around ${name}_nring p -net VSS -name $name
    return $name
}
