#---------------------------------------------------------------
# passarray.tcl --- pass array on shared diffusion, with rings
#---------------------------------------------------------------
# Metal is sized for IMAX by the kit's DC average limits at Tj 90 C from its
# technology LEF, with a margin of 2 for 125 C. The n-tap ring sits on the
# body B, not on VIN, because the body is biased apart.
#
# Drain strips end the row because the body bias forward-biases the source
# junction: every source strip is then shared by two fingers.

namespace eval rostercells::passarray {
    variable margin        2.0
    variable j_met2_ma_um  2.8
    variable j_met3_ma_um  6.8
    variable i_mcon_ma     0.36
    variable i_via1_ma     0.29
    variable i_via2_ma     0.48
}

# Arguments, checked before anything is drawn
proc rostercells::passarray::parse {args} {
    set cell passarray::build
    set imax 10
    if {[llength $args] >= 2 && [lindex $args end-1] eq "-imax"} {
        set imax [lindex $args end]
        set args [lrange $args 0 end-2]
    }
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "$cell: usage: passarray::build N W ?NAME? ?-imax MA?, N fingers (even) of W um at L 0.5 um,\
            NAME default passarray_N, MA default 10, ports D G S B VSS (N or W missing, or extra arguments)"
    }
    lassign $args na wa
    set n [rostercells::count $cell N $na 2 256]
    if {$n % 2} {
        error "$cell: N = $n is odd: fingers pair on shared diffusion, so N must be even (2 to 256)"
    }
    set w [rostercells::length_nm $cell W $wa [rostercells::rule difftap.2] [rostercells::rule own.w_max]]
    set name [rostercells::cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : "passarray_$n"}]]
    if {![string is double -strict $imax] || $imax <= 0 || $imax > 100} {
        error "$cell: -imax = '$imax' is not a current above 0 and at most 100 mA"
    }
    return [dict create n $n w $w wa $wa name $name imax $imax]
}

# Finger of width W nm, drawn once a session
# A finger already used by an array is not redrawn: Magic would leave that
# array with a stale timestamp. Returns 1 when it was drawn now.
proc rostercells::passarray::finger {name w} {
    set path [file join $rostercells::magdir $name.mag]
    if {[lsearch -exact [cellname list allcells] $name] >= 0 && [file exists $path]} {
        return 0
    }
    rostercells::pass_finger [expr {$w / 1000.0}] $name
    return 1
}

# Cuts within a box, counted as merged y intervals of their rectangles
proc rostercells::passarray::cuts {rects x0 y0 x1 y1} {
    set spans {}
    foreach r $rects {
        lassign $r a b c d
        if {$a >= $x0 && $c <= $x1 && $b >= $y0 && $d <= $y1} { lappend spans [list $b $d] }
    }
    set count 0
    set top {}
    foreach s [lsort -integer -index 0 $spans] {
        lassign $s b d
        if {$top eq "" || $b > $top} {
            incr count
            set top $d
        } else {
            set top [expr {max($top, $d)}]
        }
    }
    return $count
}

# Layout of the core, in nm, from the finger's frame
#   pitch    column pitch, source centre to drain centre of one finger
#   cols     N + 1 column centres, drain first and last
#   strap    met2 strap width on each column
#   sband    met3 source bus {y0 y1}, dband the drain bus
#   svia     via2 centres on a source column, dvia on a drain column
#   strip    half the width of the finger's met1 strip
proc rostercells::passarray::plan {p frame} {
    set n [dict get $p n]
    lassign [rostercells::port_rect $frame S] - - sx0 sy0 sx1 sy1
    lassign [rostercells::port_rect $frame D] - - dx0 - dx1 -
    lassign [rostercells::port_rect $frame G] - - - gy0 - -
    lassign [rostercells::port_rect $frame B] - - - - - by1
    set scx [expr {($sx0 + $sx1) / 2}]
    set dcx [expr {($dx0 + $dx1) / 2}]
    set pitch [expr {$dcx - $scx}]
    set cols {}
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$scx + $k * $pitch}] }
    set strap [rostercells::snap_down [expr {($pitch - [rostercells::rule met2.2]) / 2}]]
    set strap [expr {2 * $strap}]

    # Buses: source below the middle of the strips, drain above
    set mid [rostercells::snap_down [expr {($sy0 + $sy1) / 2}]]
    set gap [rostercells::rule met3.3d]
    set sband [list $gy0 [expr {$mid - $gap / 2}]]
    set dband [list [expr {$mid + $gap / 2}] $by1]

    # via2 boxes keep via2.4a less via2.4 inside the strap and the bus
    set size $rostercells::wire::via2_size
    set in [expr {[rostercells::rule via2.4a] - [rostercells::rule via2.4]}]
    set space [expr {[rostercells::rule via2.2] - 2 * [rostercells::rule via2.4]}]
    foreach v {svia dvia} band [list $sband $dband] {
        set from [expr {max($sy0, [lindex $band 0]) + $in}]
        set to [expr {min($sy1, [lindex $band 1]) - $in}]
        set $v {}
        if {$to - $from < $size} continue
        foreach y [rostercells::contacts $from $to $size $space] {
            lappend $v [expr {$y + $size / 2}]
        }
    }

    # via1 on the met1 strip, 30 nm in from its ends
    set v1 $rostercells::wire::via1_size
    set nvia1 [expr {($sy1 - $sy0 - 60 - $v1) / $rostercells::wire::via1_pitch + 1}]

    set nmcon 0
    if {[dict exists $frame paint viali]} {
        set nmcon [cuts [dict get $frame paint viali] $sx0 $sy0 $sx1 $sy1]
    }
    return [dict create scx $scx dcx $dcx pitch $pitch cols $cols strap $strap \
        sy0 $sy0 sy1 $sy1 sband $sband dband $dband svia $svia dvia $dvia \
        nvia1 $nvia1 nmcon $nmcon strip [expr {($sx1 - $sx0) / 2}]]
}

# Every cut, strap and bus against IMAX, else an error
# A source column and an inner drain column carry two fingers' current. A
# strap carries what its column collects outside its via2, the contacts being
# spread evenly over the strip.
proc rostercells::passarray::size {p plan} {
    variable margin
    variable j_met2_ma_um
    variable j_met3_ma_um
    variable i_mcon_ma
    variable i_via1_ma
    variable i_via2_ma
    set cell passarray::build
    dict with p {}
    dict with plan {}
    set column [expr {2.0 * $imax / $n}]
    set over "$imax mA needs over N = $n fingers"

    # Cuts a column
    foreach {what count each} [list mcon $nmcon $i_mcon_ma via1 $nvia1 $i_via1_ma \
            via2 [expr {min([llength $svia], [llength $dvia])}] $i_via2_ma] {
        set needed [expr {int(ceil($margin * $column / $each - 1e-9))}]
        if {$count < $needed} {
            error "$cell: W = $wa um holds $count $what a column, fewer than the $needed that $over"
        }
    }

    # Straps
    set half2 [expr {$rostercells::wire::via2_size / 2}]
    set run [expr {max($sy1 - ([lindex $svia end] + $half2), ([lindex $dvia 0] - $half2) - $sy0)}]
    set per [expr {$column * $run / double($sy1 - $sy0)}]
    set cap [expr {$strap / 1000.0 * $j_met2_ma_um / $margin}]
    if {$per > $cap + 1e-9} {
        error "$cell: N = $n fingers at $imax mA puts [format %.3f $per] mA on a [format %g [expr {$strap / 1000.0}]] um strap, above the [format %.3f $cap] mA that met2 takes with a margin of [format %g $margin]"
    }

    # Buses, up to the 5 nm grid
    set g [rostercells::rule grid]
    set need [expr {int(ceil($margin * $imax / $j_met3_ma_um * 1000.0 / $g - 1e-9)) * $g}]
    foreach band [list $sband $dband] {
        set h [expr {[lindex $band 1] - [lindex $band 0]}]
        if {$h < $need} {
            error "$cell: W = $wa um leaves a [format %g [expr {$h / 1000.0}]] um met3 bus, narrower than the [format %g [expr {$need / 1000.0}]] um that $imax mA needs with a margin of [format %g $margin]"
        }
    }
}

proc rostercells::passarray::build {args} {
    set p [parse {*}$args]
    dict with p {}

    # Finger, read back from its .mag
    set finger pass_finger_w[rostercells::tag $w]
    set fresh [finger $finger $w]
    set frame [rostercells::cell_frame $finger]
    set plan [plan $p $frame]
    if {[catch {size $p $plan} msg]} {
        if {$fresh} { file delete [dict get $frame path] }
        error $msg
    }
    dict with plan {}
    lassign [dict get $frame drawn] fx0 - fx1 -
    lassign [rostercells::port_rect $frame G] - - - gy0 gx1 gy1
    lassign [rostercells::port_rect $frame B] - - - by0 - by1

    # Fingers, drain first: even ones mirrored so that neighbours share a strip
    set core ${name}_core
    rostercells::begin $core
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols $i]
        if {$i % 2 == 0} {
            rostercells::place $finger h [expr {$c + $dcx}] 0
        } else {
            rostercells::place $finger {} [expr {$c - $scx}] 0
        }
    }
    set first [expr {[lindex $cols 0] + $dcx}]
    set last [expr {[lindex $cols end-1] - $scx}]

    # Column straps: via1 along the strip, via2 onto its own bus
    set hs [expr {$strap / 2}]
    for {set k 0} {$k <= $n} {incr k} {
        set c [lindex $cols $k]
        rostercells::wire::via1_grid [expr {$c - $strip}] [expr {$sy0 + 30}] [expr {$c + $strip}] [expr {$sy1 - 30}]
        rostercells::rect met2 [expr {$c - $hs}] $sy0 [expr {$c + $hs}] $sy1
        set vias [expr {$k % 2 ? "svia" : "dvia"}]
        foreach y [set $vias] {
            rostercells::wire::via2_at $c $y
        }
    }

    # Buses over the fingers
    set x0 [expr {[lindex $cols 0] - $hs}]
    set x1 [expr {[lindex $cols end] + $hs}]
    rostercells::rect met3 $x0 [lindex $sband 0] $x1 [lindex $sband 1]
    rostercells::rect met3 $x0 [lindex $dband 0] $x1 [lindex $dband 1]

    # Body strip out to the core's edges, for the ring's straps
    set left [expr {$first - $fx1}]
    set right [expr {$last + $fx1}]
    rostercells::rect met1 $left $by0 $right $by1

    # Ports
    rostercells::pin D 1 met3 $x0 [lindex $dband 0] $x1 [lindex $dband 1]
    rostercells::pin G 2 met1 [expr {$first - $gx1}] $gy0 [expr {$last + $gx1}] $gy1
    rostercells::pin S 3 met3 $x0 [lindex $sband 0] $x1 [lindex $sband 1]
    rostercells::pin B 4 met1 $left $by0 $right $by1
    rostercells::finish $core

    # n ring strapped to B, p ring on VSS
    rostercells::ring::around $core n -net B -name ${name}_nring
    rostercells::ring::around ${name}_nring p -net VSS -name $name
    return $name
}
