#!/usr/bin/env tclsh
#---------------------------------------------------------------
# comp.tcl --- Miller and feed-forward plates from operating points
#---------------------------------------------------------------
# Run from the project's root:
#   tclsh sizing/comp.tcl ?-workers K?
# Writes sizing/comp/*.csv; runs in build/sizing/comp/.
set comp_here [file dirname [file normalize [info script]]]
source [file join $comp_here lib ngspice.tcl]
source [file join $comp_here lib circuit.tcl]
source [file join $comp_here lib table.tcl]

namespace eval sizing::comp {
    variable root       [file normalize [file join [file dirname [info script]] ..]]
    variable vins       {3.3 4.5}
    variable loads      {0 100e-6 1e-3 10e-3}
    variable sized      {100e-6 1e-3 10e-3}
    variable target     55.0
    variable load_c     100e-12

    # Device terms read at every point
    variable params     {gm gds gmbs cgg cgd cgdo cgso cgbo capbd}
    variable pass_path  xldo.xpass
    variable vfb_gates  {ME1 MU1 MO1}

    # Plate counts tried
    variable miller_max 12
    variable ff_max     8

    # Frequency grids: points a decade, first and last (Hz)
    variable hand_grid  {50 1e-3 1e10}
    variable ac_grid    {20 0.1 1e9}

    # Check model against the ac loop: unity-gain frequency ratio and
    # phase margin difference (deg) allowed
    variable fu_ratio   {0.8 1.25}
    variable pm_delta   8.0

    # The ac loop's dc point against the op deck's (V)
    variable dc_match   1e-3
}

#---------------------------------------------------------------
# Complex numbers as {re im}
#---------------------------------------------------------------

proc sizing::comp::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::comp::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "comp: division by a complex zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc sizing::comp::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc sizing::comp::cabs {a} { return [expr {hypot([lindex $a 0], [lindex $a 1])}] }

proc sizing::comp::carg {a} { return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}] }

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

proc sizing::comp::tag {v} {
    foreach {scale suffix} {1e-3 m 1e-6 u} {
        if {$v != 0 && abs($v) < 1 && abs($v / $scale - round($v / $scale)) < 1e-9 && abs($v) >= $scale} {
            return [format %g%s [expr {round($v / $scale)}] $suffix]
        }
    }
    return [string map {. p - m} [format %g $v]]
}

proc sizing::comp::job {corner vin load} {
    return op_${corner}_v[tag $vin]_i[tag $load]
}

# Control lines printing "@ pass.PARAM = sum over the fingers"
proc sizing::comp::print_pass {fingers params} {
    variable pass_path
    return [circuit::sum_lines pass p $fingers $params [list apply {{path i} {return "$path.xm$i"}} $pass_path]]
}

# Nodes, divider and plate figures (loop_deck prints the currents)
proc sizing::comp::print_nets {} {
    set out ""
    foreach {key expr} {
        vout    v(vout)
        vfb     v(xldo.vfb)
        pg      v(xldo.pg)
        vbody   v(xldo.vbody)
        vunder  v(xldo.vunder)
        vover   v(xldo.vover)
        idiv_top    @r.xldo.xcore.xrd_1.rend1[i]
        idiv_bottom @r.xldo.xcore.xrdb_1.rend1[i]
        seg_top_c0    @c.xldo.xcore.xrd_1.xc0.c0[capacitance]
        seg_top_c1    @c.xldo.xcore.xrd_1.xc1.c0[capacitance]
        seg_bottom_c0 @c.xldo.xcore.xrdb_1.xc0.c0[capacitance]
        seg_bottom_c1 @c.xldo.xcore.xrdb_1.xc1.c0[capacitance]
        plate   @c.xldo.xcore.xcc_1.c1[capacitance]
        kick    @c.xldo.xcore.xcku_1.c1[capacitance]
    } {
        append out "let op_net = $expr\necho \"@ net.$key = \$&op_net\"\n"
    }
    return $out
}

proc sizing::comp::pass_fingers {pass} {
    set n [regexp -all -line -nocase {^X\S+\s+D\s+G\s+S\s+B\s+sky130_fd_pr__pfet_g5v0d10v5\s} [sizing::slurp $pass]]
    if {$n < 1} { error "comp: $pass holds no pass finger" }
    return $n
}

# Closed-loop operating point of one corner, VIN and load
proc sizing::comp::op_deck {corner vin load sizes pass} {
    variable params
    set control [circuit::print_ops $sizes xldo.xcore $params]
    append control [print_pass [pass_fingers $pass] $params] [print_nets]
    return [circuit::loop_deck "compensation op, $corner, VIN $vin V, load $load A" \
        [sizing::corner $corner] $sizes $pass $vin $load $control]
}

# Loop gain by two injections between VOUT (return) and SENSE (forward)
# VZ carries no dc, so the dc point is the op deck's. Run 1 injects a
# voltage, run 2 a current into VOUT; the forward current is read in VZ
# itself, because 1 less the return current loses it in six digits.
proc sizing::comp::ac_deck {corner vin load sizes pass} {
    variable ac_grid
    lassign $ac_grid per_decade first last
    set control [print_nets]
    append control "alter @vz\[acmag\] = 1\nalter @iz\[acmag\] = 0\n"
    append control "ac dec $per_decade $first $last\n"
    append control "alter @vz\[acmag\] = 0\nalter @iz\[acmag\] = 1\n"
    append control "ac dec $per_decade $first $last\n"
    append control [join {
        "let vo = ac1.v(vout)"
        "let vs = ac1.v(sense)"
        "let iz = vz#branch"
        "let k = 0"
        "while k < length(frequency)"
        "  let f = frequency[k]"
        "  let vo_re = real(vo[k])"
        "  let vo_im = imag(vo[k])"
        "  let vs_re = real(vs[k])"
        "  let vs_im = imag(vs[k])"
        "  let iz_re = real(iz[k])"
        "  let iz_im = imag(iz[k])"
        "  echo \"@ f.$&k = $&f\""
        "  echo \"@ vo_re.$&k = $&vo_re\""
        "  echo \"@ vo_im.$&k = $&vo_im\""
        "  echo \"@ vs_re.$&k = $&vs_re\""
        "  echo \"@ vs_im.$&k = $&vs_im\""
        "  echo \"@ iz_re.$&k = $&iz_re\""
        "  echo \"@ iz_im.$&k = $&iz_im\""
        "  let k = k + 1"
        "end"
    } \n]
    set deck [circuit::loop_deck "compensation loop gain, $corner, VIN $vin V, load $load A" \
        [sizing::corner $corner] $sizes $pass $vin $load $control]
    set closed "XLDO vin 0 vref vout vout ldo_sizing\n"
    if {[string first $closed $deck] < 0} { error "comp: the loop deck has no line '[string trim $closed]' to break" }
    return [string map [list $closed "XLDO vin 0 vref vout sense ldo_sizing\nVZ sense vout dc 0 ac 0\nIZ 0 vout dc 0 ac 0\n"] $deck]
}

#---------------------------------------------------------------
# Operating point figures
#---------------------------------------------------------------

# Current VIN gives beyond the load
# A false closed-loop point fails in circuit::converged, because ngspice
# does not flag one.
proc sizing::comp::closed_loop {values deck} {
    return [circuit::converged $values $deck]
}

# Small-signal figures of one point from its printed values
# Capacitances are the model's own: a gate is cgg plus its overlaps, and
# a gate-drain term is the overlap less the intrinsic cgd (a negative
# derivative). The gates on VFB count once: the pair's tail follows VFB
# and the detector drains move against it, and neither is in Cin.
proc sizing::comp::figures {values sizes deck} {
    variable load_c
    variable vfb_gates
    set v [list apply {{values deck key} { sizing::value $values $key $deck }} $values $deck]

    set iq [closed_loop $values $deck]

    # Stage 1, ME1 on VFB and the cascoded branches at PG
    set gm1 [{*}$v ME1.gm]
    set g1 0.0
    foreach {cas dev} {ME2C ME2 ME4C ME4} {
        set g1 [expr {$g1 + [{*}$v $cas.gds] * [{*}$v $dev.gds]
            / ([{*}$v $cas.gm] + [{*}$v $cas.gmbs] + [{*}$v $cas.gds] + [{*}$v $dev.gds])}]
    }
    set ro1 [expr {1.0 / $g1}]
    set c1 [expr {[{*}$v pass.cgg] + [{*}$v pass.cgd] + [{*}$v pass.cgso] + [{*}$v pass.cgbo]}]
    foreach dev {ME2C ME4C} {
        set c1 [expr {$c1 - [{*}$v $dev.cgd] + [{*}$v $dev.cgdo] + [{*}$v $dev.capbd]}]
    }
    set cgd2 [expr {[{*}$v pass.cgdo] - [{*}$v pass.cgd]}]

    # Divider resistance from its current, capacitance by segment
    set vout [{*}$v net.vout]
    set vfb  [{*}$v net.vfb]
    set itop [{*}$v net.idiv_top]
    set ibot [{*}$v net.idiv_bottom]
    if {$itop <= 0 || $ibot <= 0} { error "comp: $deck: divider current [format %.4g $itop] A, [format %.4g $ibot] A" }
    set rt [expr {($vout - $vfb) / $itop}]
    set rb [expr {$vfb / $ibot}]
    set seg_top [expr {[{*}$v net.seg_top_c0] + [{*}$v net.seg_top_c1]}]
    set seg_bot [expr {[{*}$v net.seg_bottom_c0] + [{*}$v net.seg_bottom_c1]}]
    set per_unit [dict get $sizes div_seg_per_unit]
    set ct [expr {$seg_top * $per_unit * [dict get $sizes div_top_units]}]
    set cb [expr {$seg_bot * $per_unit * [dict get $sizes div_bottom_units]}]

    # Gates on VFB, then half of each string
    set cgates 0.0
    foreach dev $vfb_gates {
        set cgates [expr {$cgates + [{*}$v $dev.cgg] + [{*}$v $dev.cgso] + [{*}$v $dev.cgdo] + [{*}$v $dev.cgbo]}]
    }
    set cin [expr {$cgates + ($ct + $cb) / 2.0}]

    # Detector drains follow VFB inverted, gain gm over the node's gds
    set cmiller 0.0
    foreach {dev load} {MU1 MUL MO1 MOL} {
        set gain [expr {[{*}$v $dev.gm] / ([{*}$v $dev.gds] + [{*}$v $load.gds])}]
        set cmiller [expr {$cmiller + $gain * ([{*}$v $dev.cgdo] - [{*}$v $dev.cgd])}]
    }

    # Stage 2, the pass array with the divider and the load resistor
    set gm2 [{*}$v pass.gm]
    set gload [expr {[{*}$v loop_iload] / $vout}]
    set ro2 [expr {1.0 / ([{*}$v pass.gds] + 1.0 / ($rt + $rb) + $gload)}]
    set c2 [expr {$load_c + [{*}$v pass.capbd] + $ct / 2.0}]

    set plate [{*}$v net.plate]
    set kick_c [{*}$v net.kick]
    foreach {name x} [list gm1 $gm1 ro1 $ro1 gm2 $gm2 ro2 $ro2 c1 $c1 c2 $c2 rt $rt rb $rb cin $cin ct $ct plate $plate kick_c $kick_c] {
        if {![string is double -strict $x] || $x <= 0} { error "comp: $deck: $name = $x is not positive" }
    }
    return [dict create vout $vout vfb $vfb pg [{*}$v net.pg] vbody [{*}$v net.vbody] \
        vunder [{*}$v net.vunder] vover [{*}$v net.vover] iq $iq \
        gm1 $gm1 ro1 $ro1 c1 $c1 cgd2 $cgd2 gm2 $gm2 gmbs2 [{*}$v pass.gmbs] ro2 $ro2 c2 $c2 \
        rt $rt rb $rb ct $ct cb $cb cin $cin cgates $cgates cmiller $cmiller plate $plate kick_c $kick_c \
        nt [expr {$per_unit * [dict get $sizes div_top_units]}] nb [expr {$per_unit * [dict get $sizes div_bottom_units]}] \
        rku [expr {1.0 / [{*}$v MUP.gds] + 1.0 / [{*}$v MUS.gds]}] \
        rko [expr {1.0 / [{*}$v MON.gds] + 1.0 / [{*}$v MOS.gds]}]]
}

#---------------------------------------------------------------
# Two-stage Miller model
#---------------------------------------------------------------

# Poles and zeros of POINT (figures) with MILLER and FF plates and KICK
# plates on each detector, in Hz, with A0 through the divider's 0.4
# The kick plates count whole in C1 and the top string is a first-order
# pi (Ct/2 at each end, -Ct/6 across it). With CHECK the check model is
# added: the two nodes solved whole, each kick plate behind its resting
# detector, the ladder as drawn and the detector drains' Miller gain.
proc sizing::comp::model {point miller ff kick {check 0}} {
    foreach {name x} [list miller $miller ff $ff kick $kick] {
        if {![string is integer -strict $x] || $x < 0} { error "comp: $name plates '$x' is not a count" }
    }
    dict with point {}
    set cc  [expr {$miller * $plate + $cgd2}]
    set c1k [expr {$c1 + 2 * $kick * $kick_c}]
    set cff [expr {$ff * $plate - $ct / 6.0}]
    if {$cc <= 0} { error "comp: no Miller capacitance" }
    if {$cff <= 0} { error "comp: $ff feed-forward plate(s) do not outweigh the string's -Ct/6" }

    set beta0 [expr {$rb / ($rt + $rb)}]
    set a0 [expr {$gm1 * $ro1 * $gm2 * $ro2 * $beta0}]
    set b1 [expr {$ro1 * ($c1k + $cc) + $ro2 * ($c2 + $cc) + $gm2 * $ro1 * $ro2 * $cc}]
    set b2 [expr {$ro1 * $ro2 * ($c1k * $c2 + $cc * ($c1k + $c2))}]
    set tau [expr {1.0 / (2 * acos(-1))}]
    set hand [dict create a0 $a0 \
        p1 [expr {$tau / $b1}] p2 [expr {$tau * $b1 / $b2}] zr [expr {$tau * $gm2 / $cc}] \
        zf [expr {$tau / ($rt * $cff)}] pf [expr {$tau * ($rt + $rb) / ($rt * $rb * ($cff + $cin))}]]
    lassign [unity [list hand_gain $hand]] fu pm
    set out [dict merge $hand [dict create cc $cc c1 $c1k cff $cff fu $fu pm $pm]]
    if {!$check} { return $out }

    set kplate [expr {$kick * $kick_c}]
    set nodes [dict create gm1 $gm1 g1 [expr {1.0 / $ro1}] c1 $c1 cc $cc gm2 $gm2 g2 [expr {1.0 / $ro2}] c2 $c2 \
        kicks [list [list $kplate $rku] [list $kplate $rko]] \
        ladder [dict create rt $rt rb $rb ct $ct cb $cb nt $nt nb $nb cff [expr {$ff * $plate}] cgates [expr {$cgates + $cmiller}]]]
    lassign [unity [list nodal_gain $nodes]] fu_check pm_check
    return [dict merge $out [dict create fu_check $fu_check pm_check $pm_check]]
}

# Unity-gain frequency and margin of GAIN (a command taking F) on hand_grid
proc sizing::comp::unity {gain} {
    variable hand_grid
    lassign $hand_grid per_decade first last
    set freqs {}
    set gains {}
    set phases {}
    set n [expr {int(round(log10($last / $first) * $per_decade))}]
    for {set k 0} {$k <= $n} {incr k} {
        set f [expr {$first * 10 ** (double($k) / $per_decade)}]
        lassign [{*}$gain $f] g p
        lappend freqs $f
        lappend gains $g
        lappend phases $p
    }
    return [margin $freqs $gains $phases]
}

# VFB / SENSE of the divider as drawn: NT and NB segments, each with half
# its substrate capacitance at either end, CFF across the top string and
# the gates on VFB, at F (Hz)
proc sizing::comp::ladder_beta {ladder f} {
    dict with ladder {}
    set w [expr {2 * acos(-1) * $f}]
    set n [expr {$nt + $nb}]

    # Segment k joins node k - 1 to node k; node 0 is SENSE, nt VFB, n VSS
    for {set k 1} {$k <= $n} {incr k} {
        set g($k) [expr {$k <= $nt ? $nt / $rt : $nb / $rb}]
        set c($k) [expr {$k <= $nt ? $ct / $nt : $cb / $nb}]
    }

    # Tridiagonal rows of nodes 1 .. n-1, SENSE at 1 V on the right
    for {set i 1} {$i < $n} {incr i} {
        set j [expr {$i + 1}]
        set shunt [expr {($c($i) + $c($j)) / 2.0}]
        set diag [list [expr {$g($i) + $g($j)}] [expr {$w * $shunt}]]
        set rhs {0.0 0.0}
        if {$i == $nt} {
            set diag [cadd $diag [list 0.0 [expr {$w * ($cff + $cgates)}]]]
            set rhs [list 0.0 [expr {$w * $cff}]]
        }
        if {$i == 1} { set rhs [cadd $rhs [list $g(1) 0.0]] }
        set a($i) [list [expr {-$g($i)}] 0.0]
        set b($i) $diag
        set cu($i) [list [expr {-$g($j)}] 0.0]
        set d($i) $rhs
    }

    # Thomas elimination
    for {set i 2} {$i < $n} {incr i} {
        set m [cdiv $a($i) $b([expr {$i - 1}])]
        set b($i) [cadd $b($i) [cmul [list -1.0 0.0] [cmul $m $cu([expr {$i - 1}])]]]
        set d($i) [cadd $d($i) [cmul [list -1.0 0.0] [cmul $m $d([expr {$i - 1}])]]]
    }
    set x([expr {$n - 1}]) [cdiv $d([expr {$n - 1}]) $b([expr {$n - 1}])]
    for {set i [expr {$n - 2}]} {$i >= 1} {incr i -1} {
        set x($i) [cdiv [cadd $d($i) [cmul [list -1.0 0.0] [cmul $cu($i) $x([expr {$i + 1}])]]] $b($i)]
    }
    return $x($nt)
}

# |T| and its phase (deg) at F from the two nodes PG and VOUT solved whole
# NODES: gm1, g1 and c1 at PG without plates, kicks {{C R} ...} from PG
# through R to ground, cc, gm2, g2 and c2 at VOUT, and the drawn ladder.
#   T = beta gm1 (gm2 - sCC) / (Y1 Y2 + sCC (Y1 + Y2 + gm2))
proc sizing::comp::nodal_gain {nodes f} {
    dict with nodes {}
    set w [expr {2 * acos(-1) * $f}]
    set y1 [list $g1 [expr {$w * $c1}]]
    foreach k $kicks {
        lassign $k c r
        set y1 [cadd $y1 [cdiv [list 0.0 [expr {$w * $c}]] [list 1.0 [expr {$w * $r * $c}]]]]
    }
    set y2 [list $g2 [expr {$w * $c2}]]
    set scc [list 0.0 [expr {$w * $cc}]]
    set num [cmul [list $gm1 0.0] [list $gm2 [expr {-$w * $cc}]]]
    set den [cadd [cmul $y1 $y2] [cmul $scc [cadd [cadd $y1 $y2] [list $gm2 0.0]]]]
    set t [cmul [ladder_beta $ladder $f] [cdiv $num $den]]
    return [list [cabs $t] [carg $t]]
}

# |T| and its phase (deg) at F from the poles and zeros of HAND
proc sizing::comp::hand_gain {hand f} {
    dict with hand {}
    set g [expr {$a0 * hypot(1, $f / $zr) * hypot(1, $f / $zf)
        / (hypot(1, $f / $p1) * hypot(1, $f / $p2) * hypot(1, $f / $pf))}]
    set p [expr {(-atan($f / $zr) + atan($f / $zf) - atan($f / $p1) - atan($f / $p2) - atan($f / $pf)) * 180.0 / acos(-1)}]
    return [list $g $p]
}

# Unity-gain frequency and phase margin of a sampled loop gain
# PHASES in deg, unwrapped here upward from the first point. Every unity
# crossing counts and the least margin is returned with its frequency.
# The first point must have |T| > 1 and a phase within 20 deg of 0.
proc sizing::comp::margin {freqs gains phases} {
    set n [llength $freqs]
    if {$n < 2 || [llength $gains] != $n || [llength $phases] != $n} {
        error "comp: loop gain of $n frequencies, [llength $gains] gains and [llength $phases] phases"
    }
    foreach f $freqs g $gains p $phases {
        foreach x [list $f $g $p] {
            if {![string is double -strict $x] || $x != $x} { error "comp: loop gain value '$x' is not a number" }
        }
        if {$f <= 0 || $g <= 0} { error "comp: loop gain point f = $f, |T| = $g is not positive" }
    }
    set unwrapped [list [lindex $phases 0]]
    foreach p [lrange $phases 1 end] {
        set prev [lindex $unwrapped end]
        while {$p - $prev > 180} { set p [expr {$p - 360}] }
        while {$prev - $p > 180} { set p [expr {$p + 360}] }
        lappend unwrapped $p
    }
    if {[lindex $gains 0] <= 1} { error "comp: |T| = [lindex $gains 0] at [lindex $freqs 0] Hz, no gain to cross" }
    if {abs([lindex $unwrapped 0]) > 20} { error "comp: phase [format %.1f [lindex $unwrapped 0]] deg at [lindex $freqs 0] Hz is not near 0 (positive feedback?)" }

    set best {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set ga [lindex $gains $k]
        set gb [lindex $gains $k+1]
        if {($ga - 1.0) * ($gb - 1.0) > 0 || $ga == $gb} continue
        if {$gb == 1.0 && $k + 2 < $n} continue
        set t [expr {log($ga) / (log($ga) - log($gb))}]
        set fa [lindex $freqs $k]
        set fb [lindex $freqs $k+1]
        set f [expr {$fa * ($fb / $fa) ** $t}]
        set pa [lindex $unwrapped $k]
        set pb [lindex $unwrapped $k+1]
        set pm [expr {180.0 + $pa + $t * ($pb - $pa)}]
        if {![llength $best] || $pm < [lindex $best 1]} { set best [list $f $pm] }
    }
    if {![llength $best]} { error "comp: |T| does not cross 1 from [lindex $freqs 0] to [lindex $freqs end] Hz" }
    return $best
}

# Loop gain from the two injections: TV = -v(return)/v(forward) with the
# voltage, TI = return current / forward current with the current
proc sizing::comp::middlebrook {tv ti} {
    set num [cadd [cmul $tv $ti] {-1.0 0.0}]
    set den [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cdiv $num $den]
}

# Sampled loop gain {freqs gains phases} of an ac deck's printed values
# Run 1: VZ (SENSE - VOUT) = 1, so TV = -VOUT / SENSE. Run 2: 1 A into
# VOUT; -i(VZ) flows on into SENSE and the rest into the return side.
proc sizing::comp::loop_gain {values deck} {
    set freqs {}
    set gains {}
    set phases {}
    for {set k 0} {[dict exists $values f.$k]} {incr k} {
        set g {}
        foreach key {vo_re vo_im vs_re vs_im iz_re iz_im} {
            dict set g $key [sizing::value $values $key.$k $deck]
        }
        dict with g {}
        set tv [cdiv [list [expr {-$vo_re}] [expr {-$vo_im}]] [list $vs_re $vs_im]]
        set forward [list [expr {-$iz_re}] [expr {-$iz_im}]]
        set ti [cdiv [list [expr {1.0 + $iz_re}] $iz_im] $forward]
        set t [middlebrook $tv $ti]
        lappend freqs [dict get $values f.$k]
        lappend gains [cabs $t]
        lappend phases [carg $t]
    }
    if {[llength $freqs] < 2} { error "comp: $deck printed [llength $freqs] frequencies" }
    if {[dict exists $values vo_re.$k]} { error "comp: $deck printed no frequency f.$k for its point $k" }
    return [list $freqs $gains $phases]
}

#---------------------------------------------------------------
# Checks and picks
#---------------------------------------------------------------

# 1 when PM meets TARGET (deg), else 0
proc sizing::comp::meets {pm target} {
    foreach x [list $pm $target] {
        if {![string is double -strict $x] || $x != $x} { error "comp: phase margin '$x' is not a number" }
    }
    return [expr {$pm >= $target}]
}

# The row of ROWS (dicts) with the least pm; the first of equal ones
proc sizing::comp::worst {rows} {
    return [table::worst $rows pm min]
}

# Plates of SWEEP (dicts with miller ff pm fu100): the least total plates
# whose worst pm meets TARGET, and among those the highest fu100
proc sizing::comp::pick {sweep target} {
    set best {}
    foreach row $sweep {
        foreach key {miller ff pm fu100} {
            if {![dict exists $row $key]} { error "comp: a sweep row has no $key" }
        }
        foreach key {miller ff} {
            set x [dict get $row $key]
            if {![string is integer -strict $x] || $x < 0} { error "comp: $key plates '$x' is not a count" }
        }
        if {![string is double -strict [dict get $row fu100]]} { error "comp: fu100 '[dict get $row fu100]' is not a number" }
        if {![meets [dict get $row pm] $target]} continue
        set total [expr {[dict get $row miller] + [dict get $row ff]}]
        if {![llength $best]} { set best $row; continue }
        set best_total [expr {[dict get $best miller] + [dict get $best ff]}]
        if {$total < $best_total
                || ($total == $best_total && [dict get $row fu100] > [dict get $best fu100])} {
            set best $row
        }
    }
    if {![llength $best]} { error "comp: no plate counts in the sweep give $target deg at the worst point" }
    return $best
}

#---------------------------------------------------------------
# Main
#---------------------------------------------------------------

proc sizing::comp::hz {x} { return [format %.4g $x] }

proc sizing::comp::main {argv} {
    variable root
    variable vins
    variable loads
    variable sized
    variable target
    variable miller_max
    variable ff_max
    variable fu_ratio
    variable pm_delta
    variable dc_match
    variable ac_grid

    set workers 2
    foreach {opt value} $argv {
        switch -- $opt {
            -workers { set workers $value }
            default  { error "usage: tclsh sizing/comp.tcl ?-workers K?" }
        }
    }
    if {![string is integer -strict $workers] || $workers < 1} { error "comp: -workers '$workers' is not a count" }

    uplevel #0 [list source [file join $root sizing sizes.tcl]]
    set sizes [circuit::check [circuit::sizes]]
    set pass [file join $root cells passarray_[dict get $sizes pass_fingers].spice]
    set kick [dict get $sizes kick_plates]
    set work [file join $root build sizing comp]
    set outdir [file join $root sizing comp]
    set start [clock milliseconds]

    # Operating points
    set jobs {}
    set points {}
    foreach c [sizing::corners] {
        set corner [lindex $c 0]
        foreach vin $vins {
            foreach load $loads {
                lappend jobs [list [job $corner $vin $load] [op_deck $corner $vin $load $sizes $pass]]
                lappend points [list $corner $vin $load]
            }
        }
    }
    set outputs [sizing::run_all $jobs [file join $work ops] $workers]
    set figures [dict create]
    foreach p $points {
        set name [job {*}$p]
        if {![dict exists $outputs $name]} { error "comp: deck $name left no output" }
        dict set figures $p [figures [sizing::values [dict get $outputs $name] $name] $sizes $name]
    }

    # Plate sweep over the sized loads
    set sweep {}
    for {set m 1} {$m <= $miller_max} {incr m} {
        for {set f 1} {$f <= $ff_max} {incr f} {
            set rows {}
            set fu100 ""
            foreach p $points {
                lassign $p corner vin load
                if {$load ni $sized} continue
                set h [model [dict get $figures $p] $m $f $kick]
                lappend rows [dict create corner $corner vin $vin load $load pm [dict get $h pm] fu [dict get $h fu]]
                if {$load == 100e-6 && ($fu100 eq "" || [dict get $h fu] < $fu100)} { set fu100 [dict get $h fu] }
            }
            set w [worst $rows]
            lappend sweep [dict create miller $m ff $f pm [dict get $w pm] fu100 $fu100 \
                corner [dict get $w corner] vin [dict get $w vin] load [dict get $w load]]
        }
    }
    set choice [pick $sweep $target]
    set miller [dict get $choice miller]
    set ff [dict get $choice ff]
    set worst_point [list [dict get $choice corner] [dict get $choice vin] [dict get $choice load]]

    # Poles and zeros at the choice
    set pole_rows {}
    set hands [dict create]
    foreach p $points {
        set h [model [dict get $figures $p] $miller $ff $kick 1]
        dict set hands $p $h
        lassign $p corner vin load
        lappend pole_rows [list $corner $vin $load [expr {$load in $sized}] \
            [format %.2f [expr {20 * log10([dict get $h a0])}]] \
            {*}[lmap k {p1 fu p2 zr zf pf} {hz [dict get $h $k]}] [format %.2f [dict get $h pm]] \
            [hz [dict get $h fu_check]] [format %.2f [dict get $h pm_check]]]
    }

    # The ac loop at tt 27 C, at the worst point and at no load
    set at [dict create tt [list tt_27 3.3 1e-3] worst $worst_point noload [list tt_27 3.3 0]]
    if {[dict get $at worst] eq [dict get $at tt]} { dict unset at worst }
    set chosen $sizes
    dict set chosen miller_plates $miller
    dict set chosen ff_plates $ff
    set ac_jobs {}
    dict for {label p} $at {
        lappend ac_jobs [list ac_$label [ac_deck {*}$p $chosen $pass]]
    }
    set ac_out [sizing::run_all $ac_jobs [file join $work ac] $workers]
    set ac_rows {}
    set disagree {}
    dict for {label p} $at {
        set deck ac_$label
        set values [sizing::values [dict get $ac_out $deck] $deck]
        set op [dict get $figures $p]
        closed_loop $values $deck
        foreach key {vout pg} {
            set d [expr {[sizing::value $values net.$key $deck] - [dict get $op $key]}]
            if {abs($d) > $dc_match} {
                error "comp: $deck: $key [format %.4f [sizing::value $values net.$key $deck]] V, the op deck's [format %.4f [dict get $op $key]] V"
            }
        }
        lassign [loop_gain $values $deck] freqs gains phases
        lassign [margin $freqs $gains $phases] fu pm
        set h [dict get $hands $p]
        set ratio [expr {[dict get $h fu_check] / $fu}]
        set delta [expr {[dict get $h pm_check] - $pm}]
        set ok [expr {$ratio >= [lindex $fu_ratio 0] && $ratio <= [lindex $fu_ratio 1] && abs($delta) <= $pm_delta}]
        if {!$ok} { lappend disagree $label }
        lappend ac_rows [list $label {*}$p \
            [format %.2f [expr {20 * log10([dict get $h a0])}]] [format %.2f [expr {20 * log10([lindex $gains 0])}]] \
            [hz [dict get $h fu]] [hz [dict get $h fu_check]] [hz $fu] [format %.3f $ratio] \
            [format %.2f [dict get $h pm]] [format %.2f [dict get $h pm_check]] [format %.2f $pm] [format %.2f $delta] $ok]
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    # Tables
    set note "Generated by sizing/comp.tcl; do not edit."
    set vin_note "15 corners, VIN [join $vins { and }] V"
    set point_rows {}
    foreach p $points {
        set f [dict get $figures $p]
        lappend point_rows [list {*}$p \
            {*}[lmap k {vout vfb pg vbody vunder vover} {format %.4f [dict get $f $k]}] \
            [format %.3f [expr {[dict get $f iq] * 1e6}]] \
            {*}[lmap k {gm1 ro1 c1 cgd2 gm2 gmbs2 ro2 c2 rt rb ct cb cgates cin cmiller rku rko plate kick_c} {format %.5g [dict get $f $k]}]]
    }
    table::write [file join $outdir points.csv] \
        {corner vin_v load_a vout_v vfb_v pg_v vbody_v vunder_v vover_v iq_ua gm1_s ro1_ohm c1_f cgd2_f gm2_s gmbs2_s
         ro2_ohm c2_f rt_ohm rb_ohm ct_f cb_f cgates_f cin_f cmiller_f rku_ohm rko_ohm plate_f kick_f} $point_rows \
        "$note Closed-loop operating points, $vin_note, loads 0 to 10 mA: small-signal figures of the two-stage model (c1 without plates, cgd2 the pass gate-drain term added to the Miller plates, ct and cb the strings' substrate capacitance, cgates the gates on VFB, cin with half of each string, cmiller the detector drains' Miller term and rku rko the resting detectors behind the kick plates, both check model only)."
    table::write [file join $outdir poles.csv] \
        {corner vin_v load_a sized a0_db p1_hz fu_hz p2_hz zrhp_hz zff_hz pff_hz pm_deg fu_check_hz pm_check_deg} $pole_rows \
        "$note Two-stage Miller model at $miller Miller and $ff feed-forward plates and $kick kick plate(s) a detector, $vin_note; sized 0 marks the no-load rows, printed only; a0 includes the divider; fu_check and pm_check from the check model."
    set sweep_rows [lmap r $sweep {
        list [dict get $r miller] [dict get $r ff] [format %.2f [dict get $r pm]] \
            [dict get $r corner] [dict get $r vin] [dict get $r load] [hz [dict get $r fu100]] [meets [dict get $r pm] $target]
    }]
    table::write [file join $outdir sweep.csv] \
        {miller_plates ff_plates worst_pm_deg corner vin_v load_a least_fu_100u_hz meets} $sweep_rows \
        "$note Least phase margin of the model over $vin_note, [join [lmap l $sized {tag $l}] {, }]A, and the least unity-gain frequency at 100 uA, by plate count; meets: at least $target deg."
    table::write [file join $outdir choice.csv] {cap_w_um cap_l_um miller_plates ff_plates} \
        [list [list [dict get $sizes cap_w_um] [dict get $sizes cap_l_um] $miller $ff]] \
        "$note Least plates whose worst phase margin is at least $target deg, then the highest unity-gain frequency at 100 uA (sweep.csv)."
    table::write [file join $outdir ac.csv] \
        {label corner vin_v load_a a0_hand_db t_low_ac_db fu_hand_hz fu_check_hz fu_ac_hz fu_ratio pm_hand_deg pm_check_deg pm_ac_deg pm_delta_deg agree} $ac_rows \
        "$note Hand and check models against the ac loop gain of ldo_sizing (two injections between VOUT and SENSE) at the choice; t_low_ac at [lindex $ac_grid 1] Hz; fu_ratio and pm_delta compare the check model with the ac; agree: fu_ratio within [join $fu_ratio { to }] and pm_delta within $pm_delta deg."

    # Summary
    puts "choice: $miller Miller and $ff feed-forward plates of [dict get $sizes cap_w_um] x [dict get $sizes cap_l_um] um,\
        worst phase margin [format %.2f [dict get $choice pm]] deg at $worst_point, least fu at 100 uA [hz [dict get $choice fu100]] Hz"
    foreach row $ac_rows {
        lassign $row label corner vin load - - fh fc fa - ph pc pa
        puts "ac $label ($corner, $vin V, $load A): fu hand $fh, check $fc, ac $fa Hz; pm hand $ph, check $pc, ac $pa deg"
    }
    puts "[expr {[llength $jobs] + [llength $ac_jobs]}] ngspice runs on $workers workers in $wall s wall (nproc [exec nproc], load [lindex [sizing::slurp /proc/loadavg] 0])"
    if {[llength $disagree]} { error "comp: the hand model and the ac loop disagree at [join $disagree {, }] (ac.csv)" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sizing::comp::main $::argv
}
