#!/usr/bin/env tclsh
#---------------------------------------------------------------
# amp.tcl --- error amplifier range, gain and offset
#---------------------------------------------------------------
# Run from the project's root: tclsh sizing/amp.tcl ?-workers K?
# Writes sizing/amp/*.csv; the runs go in build/sizing/amp/.

set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspice.tcl]
source [file join $here lib table.tcl]
source [file join $here lib circuit.tcl]
source [file join $here make_sizes.tcl]

namespace eval sizing::amp {
    variable root       [file dirname $::here]
    variable pass       [file join [file dirname $::here] cells passarray_60.spice]
    variable vref       1.2
    variable vout       3.0
    variable vins       {3.3 4.5}
    variable loads      {0 100e-6 1e-3 10e-3}
    variable gain_loads {100e-6 1e-3 10e-3}

    # Limits
    variable gain_min_db   60.0
    variable range_min_v   0.5
    variable iq_window     {0.0 100e-6}
    variable offset_max_v  0.025
    variable vout_over_vfb 2.5

    # Servo targets around the needed gate, and the reach runs' VFB step
    variable target_step   0.010
    variable servo_gain    1.0
    variable reach_step    0.05
    variable ac_hz         0.1

    # Mismatch samples
    variable seeds         40
    variable offset_point  {tt_27 3.3 1e-3}

    # Kit mismatch constants per device, sw_mm_vth0 of the global card (V um)
    variable avt {n 8.2e-3 p 12e-3}

    # Devices of the amplifier and its cascode bias
    variable devices       {ME1 ME2 MET ME3 ME4 ME3C ME4C MBC MNC}
    variable optional      {ME1C ME2C}
    variable sum_params    {id gm gds gmbs isub}
    variable per_finger    {vds vdsat vgs vth}

    # Points whose operating points are tabled: {corner vin load}
    variable op_points {
        {tt_27  3.3 1e-3}
        {ss_125 3.3 1e-3}
        {ff_m40 3.3 1e-3}
        {ff_125 4.5 100e-6}
        {ss_125 3.3 10e-3}
    }
    variable gmid_corners  {tt_27 ss_125 ff_m40}

    # Size changes tried, each {label {key value ...}}; amp_margin_v stands
    # for the cascode margin that sets amp_rc_l_um
    variable attempts {
        {ncasl4     {amp_ncas_l_um 4}}
        {vcn2       {bias_cas_segments 2}}
        {tail8      {amp_tail_n 8}}
        {tail8vcn2  {amp_tail_n 8 bias_cas_segments 2}}
    }
    variable recommended tail8vcn2
}

#---------------------------------------------------------------
# Sizes
#---------------------------------------------------------------

# SIZES with CHANGES applied; amp_margin_v is turned into amp_rc_l_um as
# make_sizes.tcl does it
proc sizing::amp::variant {sizes changes} {
    if {[llength $changes] % 2} { error "amp: changes '$changes' are not key-value pairs" }
    foreach {key value} $changes {
        if {$key eq "amp_margin_v"} {
            set unit [expr {[dict get $makesizes::targets unit_current_ua] * 1e-6}]
            dict set sizes amp_rc_l_um [makesizes::segment_l [expr {$value / $unit}] [dict get $sizes res_w_um]]
            continue
        }
        if {![dict exists $sizes $key]} { error "amp: sizes have no $key" }
        dict set sizes $key $value
    }
    return [circuit::check $sizes]
}

# Fingers of each amplifier device as a dict name -> {kind n}; the pair's
# NMOS cascodes are taken when the core has them
proc sizing::amp::fingers {sizes} {
    variable devices
    variable optional
    set out [dict create]
    foreach d [circuit::devices $sizes] {
        lassign $d name kind n
        if {$name in $devices || $name in $optional} { dict set out $name [list $kind $n] }
    }
    foreach name $devices {
        if {![dict exists $out $name]} { error "amp: the core has no device $name" }
    }
    return $out
}

# The NMOS device whose drain is PG: the pair's cascode, or ME2 itself
proc sizing::amp::n_out {sizes} {
    return [expr {[dict exists [fingers $sizes] ME2C] ? "ME2C" : "ME2"}]
}

# Drawn width of a whole device, um
proc sizing::amp::width {sizes name} {
    set n [lindex [dict get [fingers $sizes] $name] 1]
    switch -glob -- $name {
        ME1 - ME2 { return [expr {$n * [dict get $sizes amp_pair_w_um]}] }
        ME1C - ME2C { return [expr {$n * [dict get $sizes amp_ncas_w_um]}] }
        ME3 - ME4 { return [expr {$n * [dict get $sizes amp_load_w_um]}] }
        ME3C - ME4C - MBC { return [expr {$n * [dict get $sizes amp_cas_w_um]}] }
        default { return [expr {$n * [dict get $sizes unit_w_um]}] }
    }
}

proc sizing::amp::length {sizes name} {
    switch -glob -- $name {
        ME1 - ME2 { return [dict get $sizes amp_pair_l_um] }
        ME1C - ME2C { return [dict get $sizes amp_ncas_l_um] }
        ME3 - ME4 { return [dict get $sizes amp_load_l_um] }
        ME3C - ME4C - MBC { return [dict get $sizes amp_cas_l_um] }
        default { return [dict get $sizes unit_l_um] }
    }
}

#---------------------------------------------------------------
# Control lines
#---------------------------------------------------------------

# Lines printing "@ KEY.TAG = value" for each {KEY expression}
proc sizing::amp::prints {pairs {tag ""}} {
    set out ""
    foreach {key expr} $pairs {
        set name [expr {$tag eq "" ? $key : "$key.$tag"}]
        set var "p_[string map {. _} $name]"
        append out "let $var = $expr\necho \"@ $name = \$&$var\"\n"
    }
    return $out
}

# Sum of PARAM over the fingers of device NAME, as an ngspice expression
proc sizing::amp::summed {sizes path name param} {
    lassign [dict get [fingers $sizes] $name] kind n
    set model [dict get $circuit::models $kind]
    set terms {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend terms "@m.$path.x[string tolower $name]_$i.m$model\[$param\]"
    }
    return [join $terms { + }]
}

# Summed and first-finger parameters of the amplifier's devices, PATH the
# core's instance path
proc sizing::amp::op_prints {sizes path} {
    variable sum_params
    variable per_finger
    set pairs {}
    dict for {name spec} [fingers $sizes] {
        lassign $spec kind n
        set model [dict get $circuit::models $kind]
        foreach p $sum_params {
            lappend pairs $name.$p [summed $sizes $path $name $p]
        }
        foreach p $per_finger {
            lappend pairs $name.$p "@m.$path.x[string tolower $name]_1.m$model\[$p\]"
        }
    }
    return [prints $pairs]
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

proc sizing::amp::tag {v} { return [string map {. p - m} [format %g $v]] }

proc sizing::amp::load_tag {load} { return [format %d [expr {round($load * 1e6)}]]u }

# Closed loop at one corner, VIN and load
proc sizing::amp::loop_deck {sizes corner vin load} {
    variable pass
    set control [prints {
        vout   v(vout)
        vfb    v(xldo.vfb)
        pg     v(xldo.pg)
        vbody  v(xldo.vbody)
        vunder v(xldo.vunder)
        vover  v(xldo.vover)
    }]
    append control [op_prints $sizes xldo.xcore]
    return [circuit::loop_deck "error amplifier, closed loop, $corner, VIN $vin V, load $load A" \
        [sizing::corner $corner] $sizes $pass $vin $load $control]
}

# Core and pass array with the loop broken at VFB: VOUT and SENSE held at
# VOUT by their own sources, VFB driven from VREF by DRIVE (deck lines that
# set node vfb). Node names are those of the core's ports.
proc sizing::amp::open_deck {title header sizes vin drive pg control} {
    variable pass
    variable vref
    variable vout
    set out "* $title\n$header"
    append out [circuit::ldo $sizes $pass]
    append out "XCORE vin 0 vref vout sense vfb pg vbody vunder vover ldo_core\n"
    append out "XPASS vout pg vin vbody 0 [passarray_name]\n"
    append out "VIN vin 0 $vin\nVREF vref 0 $vref\nVO vout 0 $vout\nVS sense 0 $vout\n"
    append out $drive
    append out ".option $circuit::options\n"
    append out ".nodeset v(pg)=$pg v(vbody)=[expr {$vin - 0.25}]\n"
    append out ".control\n$control.endc\n.end\n"
    return $out
}

proc sizing::amp::passarray_name {} {
    variable pass
    if {![regexp -line {^\.subckt\s+(\S+)} [sizing::slurp $pass] -> name]} { error "amp: $pass has no .subckt line" }
    return $name
}

# Supply current of an open-loop deck less the pass current into VO
proc sizing::amp::open_currents {} {
    return {iin -i(vin) ipass i(vo)}
}

# Reach: VFB a step above VREF, then a step below
proc sizing::amp::reach_deck {sizes corner vin} {
    variable reach_step
    set drive "VK kick 0 $reach_step\nBFB vfb 0 V = v(vref) + v(kick)\n"
    set control "op\n[prints [concat {pg v(pg) vfb v(vfb)} [open_currents]] high]"
    append control "alter vk dc = [expr {-$reach_step}]\nop\n[prints [concat {pg v(pg) vfb v(vfb)} [open_currents]] low]"
    return [open_deck "error amplifier reach, $corner, VIN $vin V, VFB $reach_step V either side of VREF" \
        [sizing::corner $corner] $sizes $vin $drive $vin $control]
}

# Servo: VFB = VREF + delta, delta = K (target - PG), so PG lands on the
# target. The servo reaches VFB through a 1 GOhm, 1 F low pass, so the ac
# run at AC_HZ sees the amplifier's own gain with the servo open.
proc sizing::amp::servo_deck {sizes corner vin need {seed ""}} {
    variable target_step
    variable servo_gain
    variable ac_hz
    set drive "VT target 0 $need\n"
    append drive "BS servo 0 V = $servo_gain * (v(target) - v(pg))\n"
    append drive "RS servo delta 1e9\nCS delta 0 1\n"
    append drive "VAC step delta dc 0 ac 1\n"
    append drive "BFB vfb 0 V = v(vref) + v(step)\n"
    set pairs [concat {pg v(pg) delta v(step)} [open_currents] \
        [list isubn [summed $sizes xcore [n_out $sizes] isub] isubp [summed $sizes xcore ME4C isub]]]
    set control "op\n[prints $pairs mid][op_prints $sizes xcore][prints [vth_means $sizes] mid]"
    append control "ac lin 1 $ac_hz $ac_hz\n[prints {ac_re real(v(pg)) ac_im imag(v(pg))}]"
    set half [expr {$target_step / 2.0}]
    foreach t {low high} sign {-1 1} {
        append control "alter vt dc = [format %.6f [expr {$need + $sign * $half}]]\nop\n[prints $pairs $t]"
    }
    set what [expr {$seed eq "" ? "" : ", mismatch sample $seed"}]
    return [open_deck "error amplifier gain servo, $corner, VIN $vin V, PG near $need V$what" \
        [sizing::corner $corner $seed] $sizes $vin $drive $need $control]
}

# Mean threshold of the fingers of each pair and mirror device, for the
# offset of a mismatch sample by hand
proc sizing::amp::vth_means {sizes} {
    set pairs {}
    foreach name {ME1 ME2 ME3 ME4} {
        set n [lindex [dict get [fingers $sizes] $name] 1]
        lappend pairs vth_$name "([summed $sizes xcore $name vth]) / $n"
    }
    return $pairs
}

#---------------------------------------------------------------
# Reading runs
#---------------------------------------------------------------

# Closed-loop values. loop_deck prints the supply and load currents and
# the op method that held (method); iq is their difference, and a point
# outside the window, or VFB off VREF, broke KCL.
proc sizing::amp::parse_loop {text deck sizes} {
    set v [sizing::values $text $deck]
    circuit::converged $v $deck
    set out [dict create]
    foreach key {vout vfb pg vbody vunder vover} {
        dict set out $key [sizing::value $v $key $deck]
    }
    dict set out iq [kcl [sizing::value $v loop_ivin $deck] [sizing::value $v loop_iload $deck] $deck]
    dict set out method [expr {int([sizing::value $v loop_method $deck])}]
    dict set out ops [parse_ops $v $deck $sizes]
    return $out
}

# Supply current less the current that leaves through the load or VO
proc sizing::amp::kcl {iin iout deck} {
    variable iq_window
    lassign $iq_window low high
    set iq [expr {$iin - $iout}]
    if {![table::inside $iq $low $high]} {
        error "amp: $deck: supply [format %.6g $iin] A less load [format %.6g $iout] A is [format %.4g [expr {$iq * 1e6}]] uA, outside $low to [expr {$high * 1e6}] uA (a wrong operating point)"
    }
    return $iq
}

# Every printed device parameter, magnitudes, as dict device -> param -> value
proc sizing::amp::parse_ops {values deck sizes} {
    variable sum_params
    variable per_finger
    set out [dict create]
    foreach name [dict keys [fingers $sizes]] {
        foreach p [concat $sum_params $per_finger] {
            dict set out $name $p [expr {abs([sizing::value $values $name.$p $deck])}]
        }
    }
    return $out
}

proc sizing::amp::parse_reach {text deck} {
    set v [sizing::values $text $deck]
    set out [dict create]
    foreach side {high low} {
        set pg [sizing::value $v pg.$side $deck]
        kcl [sizing::value $v iin.$side $deck] [sizing::value $v ipass.$side $deck] "$deck ($side)"
        dict set out $side $pg
    }
    return $out
}

proc sizing::amp::parse_servo {text deck sizes} {
    set v [sizing::values $text $deck]
    set out [dict create]
    foreach t {mid low high} {
        foreach key {pg delta isubn isubp} { dict set out $key.$t [sizing::value $v $key.$t $deck] }
        dict set out iq.$t [kcl [sizing::value $v iin.$t $deck] [sizing::value $v ipass.$t $deck] "$deck ($t)"]
    }
    dict set out ac_re [sizing::value $v ac_re $deck]
    dict set out ac_im [sizing::value $v ac_im $deck]
    dict set out ops [parse_ops $v $deck $sizes]
    foreach name {ME1 ME2 ME3 ME4} {
        dict set out vth_$name [expr {abs([sizing::value $v vth_$name.mid $deck])}]
    }
    return $out
}

# Offset of one sample by hand from its mean thresholds: the pair's
# difference, and the mirror's referred to the input by gm(ME4) / gm(ME2).
# A higher threshold on ME1 or on ME4 asks VFB to rise.
proc sizing::amp::sample_offset {servo} {
    set ops [dict get $servo ops]
    set pair [expr {[dict get $servo vth_ME1] - [dict get $servo vth_ME2]}]
    set load [expr {[dict get $servo vth_ME4] - [dict get $servo vth_ME3]}]
    return [expr {$pair + [dict get $ops ME4 gm] / [dict get $ops ME2 gm] * $load}]
}

# Runs JOBS and reads each output with PARSER (a command prefix taking the
# text and the deck's name); dict name -> parsed values and method (1, or
# 1 + the fallback that held). A run whose operating point breaks KCL is
# rerun with each of FALLBACKS in turn, the op methods of loop_deck,
# because one method can settle on a false point without a warning.
proc sizing::amp::run_parsed {jobs dir workers parser {fallbacks {}}} {
    set out [dict create]
    set method 1
    set pending $jobs
    set steps [concat [list ""] $fallbacks]
    foreach step $steps {
        set decks [lmap job $pending {list [lindex $job 0] [with_step [lindex $job 1] $step]}]
        set outputs [sizing::run_all $decks [file join $dir m$method] $workers]
        set again {}
        foreach job $pending {
            set name [lindex $job 0]
            if {[catch {{*}$parser [output $outputs $name] $name.sp} parsed]} {
                if {![string match "*wrong operating point*" $parsed] || $method == [llength $steps]} { error $parsed }
                lappend again $job
                continue
            }
            if {![dict exists $parsed method]} { dict set parsed method $method }
            dict set out $name $parsed
        }
        if {![llength $again]} break
        set pending $again
        incr method
    }
    return $out
}

# TEXT with STEP as the first line of its control section
proc sizing::amp::with_step {text step} {
    if {$step eq ""} { return $text }
    set lines [split $text \n]
    set control [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    if {$control < 0} { error "amp: a deck has no .control section for '$step'" }
    return [join [linsert $lines [expr {$control + 1}] $step] \n]
}

# Output of deck NAME from a run_all result; a missing one fails
proc sizing::amp::output {outputs name} {
    if {![dict exists $outputs $name]} { error "amp: no output of deck $name" }
    return [dict get $outputs $name]
}

#---------------------------------------------------------------
# Figures
#---------------------------------------------------------------

# Gain in dB from two servo points; a gain that is not positive fails
proc sizing::amp::gain_db {pg_low delta_low pg_high delta_high} {
    set dd [expr {$delta_high - $delta_low}]
    set dp [expr {$pg_high - $pg_low}]
    if {$dd == 0} { error "amp: both servo points at the same input, no gain" }
    set a [expr {$dp / $dd}]
    if {$a <= 0} { error "amp: gain [format %.4g $a] is not positive (PG must rise with VFB)" }
    return [expr {20.0 * log10($a)}]
}

# Hand gain from the operating point at the gate: the pair's gm over the
# conductance at PG. That is each side's output conductance (a cascode
# over its device, or ME2 alone when the pair has no cascode) and the slope
# of the impact-ionization current of the two devices on PG (isub, which gds
# leaves out), read from the servo points either side as d(isub) / d(PG).
# Returns dict n p impact (S) and gain_db.
proc sizing::amp::hand_gain {ops impact} {
    set n [dict get $ops ME2 gds]
    if {[dict exists $ops ME2C]} { set n [cascode $ops ME2C ME2] }
    set p [cascode $ops ME4C ME4]
    set total [expr {$n + $p + $impact}]
    if {$total <= 0} { error "amp: conductance at PG [format %.4g $total] S is not positive" }
    return [dict create n $n p $p impact $impact gain_db [expr {20.0 * log10([dict get $ops ME2 gm] / $total)}]]
}

# Output conductance of cascode TOP on device BOTTOM
proc sizing::amp::cascode {ops top bottom} {
    set below [dict get $ops $bottom gds]
    set gds [dict get $ops $top gds]
    return [expr {$gds * $below / ([dict get $ops $top gm] + [dict get $ops $top gmbs] + $gds + $below)}]
}

# Impact-ionization conductance at PG from a servo run's two points. The
# NMOS isub adds to the current sunk from PG and grows with PG; the PMOS
# one adds to the current sourced and shrinks as PG rises. Both load PG.
proc sizing::amp::impact {servo} {
    set dp [expr {[dict get $servo pg.high] - [dict get $servo pg.low]}]
    if {$dp <= 0} { error "amp: the servo points do not step PG up" }
    return [expr {(abs([dict get $servo isubn.high]) - abs([dict get $servo isubn.low])
        - abs([dict get $servo isubp.high]) + abs([dict get $servo isubp.low])) / $dp}]
}

# Pelgrom: sigma of the input offset from the pair and the mirror
# Returns dict pair load total (V)
proc sizing::amp::pelgrom {sizes gm_pair gm_load} {
    variable avt
    set pair [expr {sqrt(2.0) * [dict get $avt n] / sqrt([dict get $sizes amp_pair_w_um] * [dict get $sizes amp_pair_l_um])
        / sqrt([dict get $sizes amp_pair_n])}]
    set load [expr {sqrt(2.0) * [dict get $avt p] / sqrt([dict get $sizes amp_load_w_um] * [dict get $sizes amp_load_l_um])
        / sqrt([dict get $sizes amp_load_n])}]
    set referred [expr {$gm_load / $gm_pair * $load}]
    return [dict create pair $pair load $load referred $referred total [expr {hypot($pair, $referred)}]]
}

# The NMOS device on PG among parsed operating points
proc sizing::amp::n_of {ops} { return [expr {[dict exists $ops ME2C] ? "ME2C" : "ME2"}] }

# Margin of saturation, |vds| - |vdsat|
proc sizing::amp::margin {ops name} {
    return [expr {[dict get $ops $name vds] - [dict get $ops $name vdsat]}]
}

#---------------------------------------------------------------
# Picks and verdicts
#---------------------------------------------------------------

# ROWS must hold one row for every corner, VIN and load given, and no other
proc sizing::amp::complete {rows corners vins loads what} {
    set seen [dict create]
    foreach row $rows {
        set key [list [dict get $row corner] [dict get $row vin] [dict get $row load]]
        if {[dict exists $seen $key]} { error "amp: $what holds $key twice" }
        dict set seen $key 1
    }
    foreach c $corners {
        foreach vin $vins {
            foreach load $loads {
                if {![dict exists $seen [list $c $vin $load]]} { error "amp: $what has no row at $c, VIN $vin, load $load" }
            }
        }
    }
    if {[dict size $seen] != [llength $corners] * [llength $vins] * [llength $loads]} {
        error "amp: $what holds rows outside the corners, VIN and loads given"
    }
}

proc sizing::amp::row_at {rows corner vin load} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row vin] == $vin && [dict get $row load] == $load} { return $row }
    }
    error "amp: no row at $corner, VIN $vin, load $load"
}

# Gate the top end must reach at CORNER and VIN: the greatest closed-loop
# PG at no load and 100 uA
proc sizing::amp::need_top {rows corner vin} {
    set pick [table::worst [list [row_at $rows $corner $vin 0] [row_at $rows $corner $vin 100e-6]] pg max]
    return [dict get $pick pg]
}

# Range rows, one a corner and VIN: dict corner vin high low need_top
# top_margin need_bottom bottom_range, from reach and closed-loop rows
proc sizing::amp::ranges {reach loop} {
    set out {}
    foreach r $reach {
        set corner [dict get $r corner]
        set vin [dict get $r vin]
        set top [need_top $loop $corner $vin]
        set bottom [dict get [row_at $loop $corner $vin 10e-3] pg]
        lappend out [dict create corner $corner vin $vin high [dict get $r high] low [dict get $r low] \
            need_top $top top_margin [expr {[dict get $r high] - $top}] \
            need_bottom $bottom bottom_range [expr {$bottom - [dict get $r low]}] method [dict get $r method]]
    }
    return $out
}

# The row of least VALUE among rows at VIN (all VIN when empty)
proc sizing::amp::least {rows key {vin ""}} {
    set kept {}
    foreach r $rows {
        if {$vin eq "" || [dict get $r vin] == $vin} { lappend kept $r }
    }
    if {![llength $kept]} { error "amp: no row at VIN $vin to pick the least $key from" }
    return [table::worst $kept $key min]
}

proc sizing::amp::at_load {rows load} {
    set out {}
    foreach r $rows {
        if {[dict get $r load] == $load} { lappend out $r }
    }
    return $out
}

# Verdicts, pass or fail; a value that is not a number fails loudly
proc sizing::amp::verdict {ok} { return [expr {$ok ? "pass" : "fail"}] }

proc sizing::amp::gain_ok {db} {
    variable gain_min_db
    return [verdict [table::inside $db $gain_min_db ""]]
}

proc sizing::amp::range_ok {range} {
    variable range_min_v
    return [verdict [table::inside $range $range_min_v ""]]
}

proc sizing::amp::top_ok {margin} { return [verdict [table::inside $margin 0.0 ""]] }

proc sizing::amp::saturated {margin} { return [verdict [table::inside $margin 0.0 ""]] }

# Offset at VOUT, 3 sigma times VOUT / VFB, against the budget
proc sizing::amp::offset_ok {sigma} {
    variable offset_max_v
    variable vout_over_vfb
    return [verdict [table::inside [expr {3.0 * $sigma * $vout_over_vfb}] "" $offset_max_v]]
}

#---------------------------------------------------------------
# gm/Id tables
#---------------------------------------------------------------

# gm/Id of the table at ID_W (A/um), log-linear in id/W, from the rows of
# the tabled length nearest L; returns {l_um gm_id}
proc sizing::amp::tabled_gm_id {path l id_w} {
    set rows [table::read $path {}]
    set lengths [lsort -real -unique [lmap r $rows {dict get $r l_um}]]
    set nearest [lindex $lengths 0]
    foreach x $lengths {
        if {abs(log($x / $l)) < abs(log($nearest / $l))} { set nearest $x }
    }
    set curve {}
    foreach r $rows {
        if {[dict get $r l_um] == $nearest && [dict get $r id_w_A_per_um] > 0} {
            lappend curve [list [dict get $r id_w_A_per_um] [dict get $r gm_id_per_V]]
        }
    }
    set curve [lsort -real -index 0 $curve]
    foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        if {$id_w >= $xa && $id_w <= $xb} {
            set f [expr {log($id_w / $xa) / log($xb / $xa)}]
            return [list $nearest [expr {$ya + $f * ($yb - $ya)}]]
        }
    }
    error "amp: id/W $id_w A/um is outside the L = $nearest um rows of $path"
}

#---------------------------------------------------------------
# Study
#---------------------------------------------------------------

proc sizing::amp::corner_names {} { return [lmap c [sizing::corners] {lindex $c 0}] }

# Closed-loop rows at every corner, VIN and load
proc sizing::amp::loop_rows {sizes label workers} {
    variable root
    variable vins
    variable loads
    set jobs {}
    set keys {}
    foreach corner [corner_names] {
        foreach vin $vins {
            foreach load $loads {
                set name "loop_${corner}_vin[tag $vin]_[load_tag $load]"
                lappend jobs [list $name [loop_deck $sizes $corner $vin $load]]
                lappend keys [list $name $corner $vin $load]
            }
        }
    }
    set parsed [run_parsed $jobs [file join $root build sizing amp $label loop] $workers \
        [list apply {{sizes text deck} { sizing::amp::parse_loop $text $deck $sizes }} $sizes]]
    set rows {}
    foreach k $keys {
        lassign $k name corner vin load
        lappend rows [dict merge [dict get $parsed $name] [dict create corner $corner vin $vin load $load]]
    }
    complete $rows [corner_names] $vins $loads "the closed-loop table"
    return $rows
}

proc sizing::amp::reach_rows {sizes label workers} {
    variable root
    variable vins
    set jobs {}
    set keys {}
    foreach corner [corner_names] {
        foreach vin $vins {
            set name "reach_${corner}_vin[tag $vin]"
            lappend jobs [list $name [reach_deck $sizes $corner $vin]]
            lappend keys [list $name $corner $vin]
        }
    }
    set parsed [run_parsed $jobs [file join $root build sizing amp $label reach] $workers sizing::amp::parse_reach $circuit::fallbacks]
    set rows {}
    foreach k $keys {
        lassign $k name corner vin
        lappend rows [dict merge [dict get $parsed $name] [dict create corner $corner vin $vin]]
    }
    return $rows
}

# Servo rows at the gate each corner, VIN and load needs in LOOP
proc sizing::amp::gain_rows {sizes label workers loop} {
    variable root
    variable vins
    variable gain_loads
    set jobs {}
    set keys {}
    foreach corner [corner_names] {
        foreach vin $vins {
            foreach load $gain_loads {
                set need [format %.6f [dict get [row_at $loop $corner $vin $load] pg]]
                set name "servo_${corner}_vin[tag $vin]_[load_tag $load]"
                lappend jobs [list $name [servo_deck $sizes $corner $vin $need]]
                lappend keys [list $name $corner $vin $load $need]
            }
        }
    }
    set parsed [run_parsed $jobs [file join $root build sizing amp $label servo] $workers \
        [list apply {{sizes text deck} { sizing::amp::parse_servo $text $deck $sizes }} $sizes] $circuit::fallbacks]
    set rows {}
    foreach k $keys {
        lassign $k name corner vin load need
        set s [dict get $parsed $name]
        set db [gain_db [dict get $s pg.low] [dict get $s delta.low] [dict get $s pg.high] [dict get $s delta.high]]
        if {[dict get $s ac_re] <= 0} { error "amp: $name.sp: ac gain [dict get $s ac_re] is not positive" }
        lappend rows [dict merge $s [dict create corner $corner vin $vin load $load need $need gain_db $db \
            ac_db [expr {20.0 * log10(hypot([dict get $s ac_re], [dict get $s ac_im]))}] \
            hand [hand_gain [dict get $s ops] [impact $s]]]]
    }
    complete $rows [corner_names] $vins $gain_loads "the gain table"
    return $rows
}

# Servo at the nominal gate of the offset point, once a mismatch sample
proc sizing::amp::offset_rows {sizes label workers loop} {
    variable root
    variable seeds
    variable offset_point
    lassign $offset_point corner vin load
    set need [format %.6f [dict get [row_at $loop $corner $vin $load] pg]]
    set jobs {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend jobs [list "offset_seed$seed" [servo_deck $sizes $corner $vin $need $seed]]
    }
    set parsed [run_parsed $jobs [file join $root build sizing amp $label offset] $workers \
        [list apply {{sizes text deck} { sizing::amp::parse_servo $text $deck $sizes }} $sizes] $circuit::fallbacks]
    set rows {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set s [dict get $parsed "offset_seed$seed"]
        lappend rows [dict merge $s [dict create seed $seed need $need \
            gain_db [gain_db [dict get $s pg.low] [dict get $s delta.low] [dict get $s pg.high] [dict get $s delta.high]]]]
    }
    return $rows
}

#---------------------------------------------------------------
# Tables
#---------------------------------------------------------------

proc sizing::amp::f {format value} { return [format $format $value] }

proc sizing::amp::note {what} {
    return "Generated by sizing/amp.tcl; do not edit. $what"
}

proc sizing::amp::write_loop {path rows} {
    set out {}
    foreach r $rows {
        set ops [dict get $r ops]
        lappend out [list [dict get $r corner] [dict get $r vin] [load_tag [dict get $r load]] \
            [f %.5f [dict get $r vout]] [f %.4f [dict get $r pg]] [f %.3f [expr {([dict get $r vfb] - $sizing::amp::vref) * 1e3}]] \
            [f %.3f [expr {[dict get $r iq] * 1e6}]] [f %.4f [dict get $r vbody]] \
            [f %.4f [margin $ops ME2]] [f %.4f [margin $ops [n_of $ops]]] [f %.4f [margin $ops ME4]] [f %.4f [margin $ops ME4C]] \
            [f %.4f [margin $ops ME3C]] [dict get $r method]]
    }
    table::write $path {corner vin_v load vout_v pg_v vfb_vref_mv iq_ua vbody_v me2_margin_v nout_margin_v me4_margin_v me4c_margin_v me3c_margin_v method} $out \
        [note "Closed-loop operating points (circuit::loop_deck, SENSE on VOUT, 100 pF): iq is the supply current less the load's; margin is |vds| - |vdsat| of the device's first finger (nout: the NMOS device on PG, ME2C or ME2); method is the op method of loop_deck that held (1 the plain op, then its fallbacks in turn)."]
}

proc sizing::amp::write_range {path rows} {
    set out {}
    foreach r $rows {
        lappend out [list [dict get $r corner] [dict get $r vin] [f %.4f [dict get $r high]] [f %.4f [dict get $r low]] \
            [f %.4f [dict get $r need_top]] [f %.4f [dict get $r top_margin]] [top_ok [dict get $r top_margin]] \
            [f %.4f [dict get $r need_bottom]] [f %.4f [dict get $r bottom_range]] [range_ok [dict get $r bottom_range]] [dict get $r method]]
    }
    table::write $path {corner vin_v pg_high_v pg_low_v need_top_v top_margin_v top need_bottom_v bottom_range_v r3 method} $out \
        [note "Amplifier reach with the loop broken (VFB = VREF +- $sizing::amp::reach_step V, VOUT and SENSE held at $sizing::amp::vout V, pass array on PG) against the closed-loop gate: need_top the greatest at no load and 100 uA, need_bottom at 10 mA. r3 asks bottom_range of at least $sizing::amp::range_min_v V."]
}

proc sizing::amp::write_gain {path rows} {
    set out {}
    foreach r $rows {
        set ops [dict get $r ops]
        set hand [dict get $r hand]
        lappend out [list [dict get $r corner] [dict get $r vin] [load_tag [dict get $r load]] [dict get $r need] \
            [f %.3f [expr {[dict get $r delta.mid] * 1e3}]] [f %.2f [dict get $r gain_db]] [f %.2f [dict get $r ac_db]] \
            [f %.2f [dict get $hand gain_db]] [gain_ok [dict get $r gain_db]] \
            [f %.3f [expr {[dict get $ops ME2 gm] * 1e6}]] [f %.2f [expr {[dict get $hand n] * 1e9}]] \
            [f %.2f [expr {[dict get $hand p] * 1e9}]] [f %.2f [expr {[dict get $hand impact] * 1e9}]] \
            [f %.4f [margin $ops ME2]] [f %.4f [margin $ops [n_of $ops]]] [f %.4f [margin $ops ME4]] [f %.4f [margin $ops ME4C]] [dict get $r method]]
    }
    table::write $path {corner vin_v load pg_v delta_mv gain_db ac_db hand_db gain gm_me2_uS g_n_nS g_p_nS g_impact_nS me2_margin_v nout_margin_v me4_margin_v me4c_margin_v method} $out \
        [note "Open-loop gain by servo: VFB = VREF + delta with PG brought to the closed-loop gate +- [expr {$sizing::amp::target_step / 2}] V and gain = dPG / d(delta); VOUT and SENSE held at $sizing::amp::vout V and the pass array on PG. delta is at the gate itself; ac is the small-signal gain at $sizing::amp::ac_hz Hz with the servo open; hand = gm(ME2) / (g_n + g_p + g_impact) with g_n = gds(ME2C) gds(ME2) / (gm + gmbs + gds of ME2C + gds of ME2) (gds(ME2) without ME2C), g_p the same of ME4C on ME4, and g_impact the slope of isub of the two devices on PG over the two servo points. gain asks at least $sizing::amp::gain_min_db dB."]
}

proc sizing::amp::write_offset {path rows} {
    set out {}
    foreach r $rows {
        lappend out [list [dict get $r seed] [f %.4f [expr {[dict get $r delta.mid] * 1e3}]] \
            [f %.4f [expr {[sample_offset $r] * 1e3}]] [f %.5f [dict get $r pg.mid]] \
            [f %.2f [dict get $r gain_db]] [f %.3f [expr {[dict get $r iq.mid] * 1e6}]]]
    }
    table::write $path {seed offset_mv hand_mv pg_v gain_db iq_ua} $out \
        [note "Input offset at [join $sizing::amp::offset_point {, }] A: delta = VFB - VREF that brings PG to the nominal closed-loop gate [dict get [lindex $rows 0] need] V, one mismatch sample a row (sizing::corner with the seed; every device of the core varies). hand: the sample's own mean thresholds, vth(ME1) - vth(ME2) + gm(ME4) / gm(ME2) (|vth(ME4)| - |vth(ME3)|)."]
}

proc sizing::amp::write_ops {path points loop sizes} {
    set out {}
    foreach p $points {
        lassign $p corner vin load
        set ops [dict get [row_at $loop $corner $vin $load] ops]
        foreach name [dict keys [fingers $sizes]] {
            set id [dict get $ops $name id]
            lappend out [list $corner $vin [load_tag $load] $name [f %.4g [expr {$id * 1e6}]] \
                [f %.2f [expr {[dict get $ops $name gm] / $id}]] [f %.4g [expr {$id / [width $sizes $name]}]] \
                [f %.1f [expr {[dict get $ops $name gm] / [dict get $ops $name gds]}]] \
                [f %.4f [dict get $ops $name vds]] [f %.4f [dict get $ops $name vdsat]] [f %.4f [margin $ops $name]]]
        }
    }
    table::write $path {corner vin_v load device id_ua gm_id_per_V id_w_A_per_um gm_gds vds_v vdsat_v margin_v} $out \
        [note "Amplifier operating points from the closed-loop runs, magnitudes; id, gm and gds summed over fingers, vds and vdsat of the first finger; id/W over the whole drawn width."]
}

proc sizing::amp::write_gmid {path loop sizes} {
    variable gmid_corners
    variable root
    set out {}
    foreach corner $gmid_corners {
        set ops [dict get [row_at $loop $corner 3.3 1e-3] ops]
        foreach {name kind} {ME2 nfet ME4 pfet} {
            set id [dict get $ops $name id]
            set id_w [expr {$id / [width $sizes $name]}]
            lassign [tabled_gm_id [file join $root sizing gmid ${kind}_$corner.csv] [length $sizes $name] $id_w] l gm_id
            set own [expr {[dict get $ops $name gm] / $id}]
            lappend out [list $corner $name [length $sizes $name] [f %.4g $id_w] [f %.2f $own] $l [f %.2f $gm_id] [f %.1f [expr {($own / $gm_id - 1) * 100}]]]
        }
    }
    table::write $path {corner device l_um id_w_A_per_um gm_id_per_V table_l_um table_gm_id_per_V difference_pct} $out \
        [note "gm/Id of the pair (ME2) and mirror (ME4) at VIN 3.3 V, 1 mA beside sizing/gmid at the same id/W, read at the nearest tabled length (|VDS| 1.5 V, body at source there)."]
}

#---------------------------------------------------------------
# Run
#---------------------------------------------------------------

# One size set through loop, reach and gain; OFFSET adds the samples
proc sizing::amp::study {sizes label workers {offset 0}} {
    set loop [loop_rows $sizes $label $workers]
    set reach [reach_rows $sizes $label $workers]
    set gain [gain_rows $sizes $label $workers $loop]
    set result [dict create loop $loop range [ranges $reach $loop] gain $gain]
    if {$offset} { dict set result offset [offset_rows $sizes $label $workers $loop] }
    return $result
}

# Worst figures of a study as one row
proc sizing::amp::summary {result} {
    set gain [dict get $result gain]
    set g [table::worst $gain gain_db min]
    set fails 0
    foreach r $gain {
        if {[gain_ok [dict get $r gain_db]] eq "fail"} { incr fails }
    }
    set t [least [dict get $result range] top_margin]
    set b [least [dict get $result range] bottom_range 3.3]
    set hi [row_at [dict get $result loop] ff_125 4.5 100e-6]
    set sat [expr {min([margin [dict get $hi ops] ME4], [margin [dict get $hi ops] ME4C])}]
    set iq [table::worst [at_load [dict get $result loop] 0] iq max]
    set typical [dict get [row_at [dict get $result loop] tt_27 3.3 0] ops]
    return [dict create gain_db [dict get $g gain_db] gain_at "[dict get $g corner] [dict get $g vin] [load_tag [dict get $g load]]" \
        gain_fails $fails top_margin [dict get $t top_margin] top_at "[dict get $t corner] [dict get $t vin]" \
        bottom_range [dict get $b bottom_range] bottom_at [dict get $b corner] high_sat $sat \
        amp [expr {[dict get $typical MET id] + [dict get $typical MNC id]}] \
        iq [dict get $iq iq] iq_at "[dict get $iq corner] [dict get $iq vin]"]
}

# Offset figures of one size set against Pelgrom, as a row
proc sizing::amp::offset_row {label sizes result} {
    variable offset_point
    variable vout_over_vfb
    set samples [dict get $result offset]
    lassign [table::stats [lmap r $samples {dict get $r delta.mid}]] mean sigma
    lassign [table::stats [lmap r $samples {sample_offset $r}]] - hand_sigma
    lassign [table::stats [lmap r $samples {expr {[dict get $r delta.mid] - [sample_offset $r]}}]] - residual
    set nominal [row_at [dict get $result gain] {*}$offset_point]
    set ops [dict get $nominal ops]
    set hand [pelgrom $sizes [dict get $ops ME2 gm] [dict get $ops ME4 gm]]
    return [list $label [llength [dict get $result offset]] [f %.4f [expr {$mean * 1e3}]] [f %.4f [expr {$sigma * 1e3}]] \
        [f %.3f [expr {3 * $sigma * $vout_over_vfb * 1e3}]] [offset_ok $sigma] \
        [f %.4f [expr {[dict get $nominal delta.mid] * 1e3}]] \
        [f %.3f [expr {[dict get $ops ME2 gm] * 1e6}]] [f %.3f [expr {[dict get $ops ME4 gm] * 1e6}]] \
        [f %.4f [expr {[dict get $hand pair] * 1e3}]] [f %.4f [expr {[dict get $hand load] * 1e3}]] \
        [f %.4f [expr {[dict get $hand referred] * 1e3}]] [f %.4f [expr {[dict get $hand total] * 1e3}]] \
        [f %.4f [expr {$hand_sigma * 1e3}]] [f %.4f [expr {$residual * 1e3}]]]
}

proc sizing::amp::main {argv} {
    variable root
    variable attempts
    variable recommended
    set workers 2
    foreach {option value} $argv {
        switch -- $option {
            -workers { set workers $value }
            default  { error "usage: tclsh sizing/amp.tcl ?-workers K?" }
        }
    }
    set out [file join $root sizing amp]
    uplevel #0 [list source [file join $root sizing sizes.tcl]]
    set sizes [circuit::check [circuit::sizes]]
    set started [clock seconds]

    # Sizes as committed
    set base [study $sizes base $workers 1]
    write_loop [file join $out loop.csv] [dict get $base loop]
    write_range [file join $out range.csv] [dict get $base range]
    write_gain [file join $out gain.csv] [dict get $base gain]
    write_offset [file join $out offset.csv] [dict get $base offset]
    write_ops [file join $out ops.csv] [op_points [dict get $base loop]] [dict get $base loop] $sizes
    write_gmid [file join $out gmid.csv] [dict get $base loop] $sizes
    set used {}
    foreach k [lsort [dict keys $sizes]] {
        if {[string match amp_* $k] || $k in {unit_w_um unit_l_um res_w_um}} { lappend used [list $k [dict get $sizes $k]] }
    }
    table::write [file join $out sizes.csv] {key value} $used \
        [note "The sizes of sizing/sizes.tcl that the amplifier runs read, as they stood when the runs were made (label base)."]
    set offsets [list [offset_row base $sizes $base]]

    # Changes tried; the recommended set also gets its offset samples
    set rows {}
    foreach a [concat [list [list base {}]] $attempts] {
        lassign $a label changes
        if {$label eq "base"} {
            set r $base
        } else {
            set changed [variant $sizes $changes]
            set r [study $changed $label $workers [expr {$label eq $recommended}]]
            write_gain [file join $out attempts ${label}_gain.csv] [dict get $r gain]
            write_range [file join $out attempts ${label}_range.csv] [dict get $r range]
            if {$label eq $recommended} {
                write_loop [file join $out attempts ${label}_loop.csv] [dict get $r loop]
                write_ops [file join $out attempts ${label}_ops.csv] [op_points [dict get $r loop]] [dict get $r loop] $changed
                write_offset [file join $out attempts ${label}_offset.csv] [dict get $r offset]
                lappend offsets [offset_row $label $changed $r]
            }
        }
        set s [summary $r]
        lappend rows [list $label [expr {[llength $changes] ? [join $changes { }] : "sizes.tcl"}] \
            [f %.2f [dict get $s gain_db]] [dict get $s gain_at] [dict get $s gain_fails] \
            [f %.4f [dict get $s top_margin]] [dict get $s top_at] \
            [f %.4f [dict get $s bottom_range]] [dict get $s bottom_at] [f %.4f [dict get $s high_sat]] \
            [f %.3f [expr {[dict get $s amp] * 1e6}]] [f %.3f [expr {[dict get $s iq] * 1e6}]] [dict get $s iq_at]]
        puts "$label: [dict get $s gain_db] dB at [dict get $s gain_at], [dict get $s gain_fails] points under"
    }
    table::write [file join $out attempts.csv] \
        {label changes worst_gain_db gain_at gain_fails least_top_margin_v top_at least_bottom_range_v bottom_at high_end_saturation_v amp_ua iq_max_ua iq_at} $rows \
        [note "Worst figures of each size set over the 15 corners: gain over both VIN and 100 uA to 10 mA (gain_fails: points under $sizing::amp::gain_min_db dB of 90); top margin over both VIN; bottom range at VIN 3.3 V; saturation: the lesser margin of ME4 and ME4C at ff_125, VIN 4.5 V, 100 uA; amp: the amplifier's own current (MET and MNC) at tt_27, VIN 3.3 V, no load; iq: the whole LDO's supply current at no load, greatest over corners and VIN."]
    table::write [file join $out offset_summary.csv] \
        {label samples mean_mv sigma_mv three_sigma_vout_mv budget systematic_mv gm_me2_uS gm_me4_uS pelgrom_pair_mv pelgrom_load_mv pelgrom_referred_mv pelgrom_sigma_mv sample_hand_sigma_mv residual_sigma_mv} \
        $offsets \
        [note "Offset over the mismatch samples of offset.csv (base) and attempts/LABEL_offset.csv; budget: 3 sigma times $sizing::amp::vout_over_vfb within [expr {$sizing::amp::offset_max_v * 1e3}] mV at VOUT; systematic: delta of the run without mismatch; Pelgrom: sqrt(2) AVT / sqrt(W L N) for each pair, the load's referred by gm(ME4) / gm(ME2), gm from the run without mismatch; sample_hand: the spread of hand_mv of the samples; residual: the spread of offset_mv - hand_mv."]
    puts "done in [expr {[clock seconds] - $started}] s on $workers workers (nproc [exec nproc])"
}

proc sizing::amp::op_points {loop} {
    variable op_points
    set low [least [at_load $loop 10e-3] pg 3.3]
    set points $op_points
    set worst [list [dict get $low corner] 3.3 10e-3]
    if {$worst ni $points} { lappend points $worst }
    return $points
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::amp::main $argv
}
