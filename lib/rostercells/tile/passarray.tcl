# passarray::build N W ?NAME? ?-imax MA?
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
# The array is built for IMAX (-imax, default the LDO's 10 mA), by the kit's
# DC average limits at Tj 90 C from its technology LEF (met2 2.8 mA/um, via1
# 0.29 mA a via), with a margin of 2 for 125 C:
#   bus width   >= 2 x IMAX / 2.8 mA/um (met2; 7.2 um at 10 mA)
#   each strap  carries IMAX / N where it leaves its finger; straps share the
#               pitch evenly (525 nm each at 1330 nm pitch), so
#               IMAX / N <= 0.525 um x 2.8 mA/um / 2 = 0.735 mA (N >= 14 at
#               10 mA), checked, else an error
#   vias        >= 2 x IMAX / N / 0.29 mA on each strap, checked, else an error

namespace eval rostercells::passarray {
    variable margin 2.0
    variable j_met2_ma_um 2.8
    variable i_via1_ma 0.29
}

proc rostercells::passarray::parse {args} {
    variable margin
    variable i_via1_ma
    variable j_met2_ma_um
    set cell passarray::build
    set imax 10
    if {[llength $args] >= 2 && [lindex $args end-1] eq "-imax"} {
        set imax [lindex $args end]
        set args [lrange $args 0 end-2]
    }
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "$cell: usage: passarray::build N W ?NAME? ?-imax MA? (N or W missing, or extra arguments)"
    }
    lassign $args na wa
    set n [rostercells::count $cell N $na 1 256]
    set w [rostercells::length_nm $cell W $wa [rostercells::rule difftap.2] [rostercells::rule own.w_max]]
    set name [rostercells::cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : "passarray_$n"}]]
    if {![string is double -strict $imax] || $imax <= 0 || $imax > 100} {
        error "$cell: -imax = '$imax' is not a current above 0 and at most 100 mA"
    }
    # A strap leaving its finger carries IMAX / N.
    set strap [strap_width]
    set per [expr {double($imax) / $n}]
    set cap [expr {$strap / 1000.0 * $j_met2_ma_um / $margin}]
    if {$per > $cap + 1e-9} {
        error "$cell: N = $n fingers at $imax mA puts [format %.3f $per] mA on a [format %g [expr {$strap / 1000.0}]] um strap, above the [format %.3f $cap] mA that met2 takes with a margin of [format %g $margin]"
    }
    # Vias a strap holds: one column along the strip, 30 nm in from its ends.
    set size $rostercells::wire::via1_size
    set nv [expr {($w - 60 - $size) / $rostercells::wire::via1_pitch + 1}]
    set needed [expr {int(ceil($margin * $per / $i_via1_ma))}]
    if {$nv < $needed} {
        error "$cell: W = $wa um holds $nv via1 a strap, fewer than the $needed that $imax mA needs over N = $n fingers"
    }
    return [dict create n $n w $w name $name imax $imax]
}

# strap_width: the met2 strap width, nm: the two straps of a finger share the
# finger's pitch evenly with met2.2 between them.
proc rostercells::passarray::strap_width {} {
    set pitch [rostercells::pass_finger_pitch 1]
    return [rostercells::snap_down [expr {($pitch - 2 * [rostercells::rule met2.2]) / 2}]]
}

proc rostercells::passarray::build {args} {
    variable margin
    variable j_met2_ma_um
    set p [parse {*}$args]
    dict with p {}
    set wum [expr {$w / 1000.0}]

    # The finger, drawn once under a name that says its width.
    set finger pass_finger_w[rostercells::tag $w]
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
    set busw [expr {int(ceil($margin * $imax / $j_met2_ma_um * 1000.0 / 5.0)) * 5}]
    # Straps: evenly over the pitch, the pair centred between the two strips.
    set strapw [strap_width]
    set gap2 [rostercells::rule met2.2]
    set sa [expr {[rostercells::snap_down [expr {($sx0 + $dx0 + $stripw) / 2 - $strapw - $gap2 / 2}]]}]
    set da [expr {$sa + $strapw + $gap2}]

    set core ${name}_core
    rostercells::begin $core
    for {set i 0} {$i < $n} {incr i} {
        rostercells::place $finger {} [expr {$i * $pitch}] 0
    }
    set sbus1 [expr {-600}]
    set sbus0 [expr {$sbus1 - $busw}]
    set dbus0 [expr {$w + 140 + 600}]
    set dbus1 [expr {$dbus0 + $busw}]
    for {set i 0} {$i < $n} {incr i} {
        set xs [expr {$i * $pitch + $sx0}]
        set xd [expr {$i * $pitch + $dx0}]
        set xi [expr {$i * $pitch}]
        # Source: vias along the strip (0.29 mA a via1, at least
        # 2 x IMAX / N / 0.29 mA of them: checked in parse), strap down to
        # the bus (IMAX / N on 525 nm of met2, at most 0.735 mA: checked).
        rostercells::wire::via1_grid $xs 30 [expr {$xs + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 [expr {$xi + $sa}] $sbus1 [expr {$xi + $sa + $strapw}] $w
        # Drain: the same vias and strap width, strap up to the bus.
        rostercells::wire::via1_grid $xd 30 [expr {$xd + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 [expr {$xi + $da}] 0 [expr {$xi + $da + $strapw}] $dbus1
    }
    # Buses across the array, on met2.
    set bx0 $sa
    set bx1 [expr {($n - 1) * $pitch + $da + $strapw}]
    # Source bus: IMAX into VIN; met2 at 2.8 mA/um, margin 2:
    # busw = 2 x IMAX / 2.8 mA/um (7.145 um at 10 mA).
    rostercells::rect met2 $bx0 $sbus0 $bx1 $sbus1
    # Drain bus: IMAX out to VOUT; the same width by the same rule.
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
