#---------------------------------------------------------------
# passarray.tcl --- pass-device array with buses and guard rings
#---------------------------------------------------------------
# Metal is sized for IMAX by the kit's DC average limits at Tj 90 C from its
# technology LEF, with a margin of 2 for 125 C. The n-tap ring sits on the
# body B, not on VIN, because the body is biased apart.

namespace eval rostercells::passarray {
    variable margin        2.0
    variable j_met2_ma_um  2.8
    variable i_via1_ma     0.29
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
        error "$cell: usage: passarray::build N W ?NAME? ?-imax MA?, N fingers of W um at L 0.5 um,\
            NAME default passarray_N, MA default 10, ports D G S B VSS (N or W missing, or extra arguments)"
    }
    lassign $args na wa
    set n [rostercells::count $cell N $na 1 256]
    set w [rostercells::length_nm $cell W $wa [rostercells::rule difftap.2] [rostercells::rule own.w_max]]
    set name [rostercells::cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : "passarray_$n"}]]
    if {![string is double -strict $imax] || $imax <= 0 || $imax > 100} {
        error "$cell: -imax = '$imax' is not a current above 0 and at most 100 mA"
    }

    # Strap current: IMAX / N where it leaves its finger
    set strap [strap_width]
    set per [expr {double($imax) / $n}]
    set cap [expr {$strap / 1000.0 * $j_met2_ma_um / $margin}]
    if {$per > $cap + 1e-9} {
        error "$cell: N = $n fingers at $imax mA puts [format %.3f $per] mA on a [format %g [expr {$strap / 1000.0}]] um strap, above the [format %.3f $cap] mA that met2 takes with a margin of [format %g $margin]"
    }

    # Vias a strap: one column, 30 nm in from the strip's ends
    set size $rostercells::wire::via1_size
    set nv [expr {($w - 60 - $size) / $rostercells::wire::via1_pitch + 1}]
    set needed [expr {int(ceil($margin * $per / $i_via1_ma))}]
    if {$nv < $needed} {
        error "$cell: W = $wa um holds $nv via1 a strap, fewer than the $needed that $imax mA needs over N = $n fingers"
    }
    return [dict create n $n w $w name $name imax $imax]
}

# The two met2 straps of a finger share its pitch evenly, met2.2 apart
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

    # Finger, named by its width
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

    # Bus width: 2 x IMAX / 2.8 mA/um, up to 5 nm (7.145 um at 10 mA)
    set busw [expr {int(ceil($margin * $imax / $j_met2_ma_um * 1000.0 / 5.0)) * 5}]

    # Strap pair centred between the source and drain strips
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

        # Source vias and strap down to the bus
        rostercells::wire::via1_grid $xs 30 [expr {$xs + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 [expr {$xi + $sa}] $sbus1 [expr {$xi + $sa + $strapw}] $w

        # Drain vias and strap up to the bus
        rostercells::wire::via1_grid $xd 30 [expr {$xd + $stripw}] [expr {$w - 30}]
        rostercells::rect met2 [expr {$xi + $da}] 0 [expr {$xi + $da + $strapw}] $dbus1
    }

    # Source bus (VIN) and drain bus (VOUT), met2
    set bx0 $sa
    set bx1 [expr {($n - 1) * $pitch + $da + $strapw}]
    rostercells::rect met2 $bx0 $sbus0 $bx1 $sbus1
    rostercells::rect met2 $bx0 $dbus0 $bx1 $dbus1

    # Ports: buses, abutted gate and body strips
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

    # n ring strapped to B, p ring on VSS
    rostercells::ring::around $core n -net B -name ${name}_nring
    rostercells::ring::around ${name}_nring p -net VSS -name $name
    return $name
}
