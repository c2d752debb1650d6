#!/usr/bin/env tclsh
#---------------------------------------------------------------
# detect.tcl --- detector trips, mismatch, window, rest and kick
#---------------------------------------------------------------
# Run from the project's root:
#   tclsh sizing/detect.tcl ?-workers K?
# Writes sizing/detect/*.csv; runs in build/sizing/detect/. A trial
# (-set NAME=VALUE, -corners A,B, -seeds N) writes its tables to -out DIR,
# build/sizing/detect/try/ by default, and never to sizing/detect/.

source [file join [file dirname [file normalize [info script]]] lib ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] lib table.tcl]
source [file join [file dirname [file normalize [info script]]] lib circuit.tcl]

namespace eval sizing::detect {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable workers   2
    variable vins      {3.3 4.5}
    variable vref      1.2
    variable sense     3.0
    variable loads     {l0 0 l100u 100e-6 l10m 10e-3}
    variable pass_file cells/passarray_60.spice
    variable pfet      sky130_fd_pr__pfet_g5v0d10v5

    # Sweep of VFB about VREF, V
    variable span      0.080
    variable coarse    0.0005
    variable fine      0.00002
    variable margin    0.001
    variable nudge     0.0005

    # Mismatch samples: {corner VIN}, seeds 1 to count
    variable seeds     40
    variable sample_sets {{tt_m40 3.3} {tt_27 3.3} {tt_125 3.3} {tt_27 4.5}}

    # Limits
    variable inner_min_mv   5.0
    variable outer_max_mv   50.0
    variable tail_max_ua    1.5
    variable idle_fraction  0.1
    variable gain_max       0.01
    variable excess_max_ua  100.0
    variable plates_max     8

    # Error amplifier's offset at VFB, 3 sigma, when sizing/amp/offset.csv
    # is not there: Pelgrom on the 8 + 8 pair and mirror fingers
    variable amp_pelgrom_mv 4.0

    # Nodes of a sweep point, in order
    variable columns   {dv vunder vover au ao}

    # Trials only: a subset of the corners
    variable only      {}
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

# Control lines printing "@ KEY.NAME.PARAM = sum over fingers" for the
# named core devices; PATH is the core's instance path
proc sizing::detect::device_sums {sizes path names params key} {
    set out ""
    foreach dev [circuit::devices $sizes] {
        lassign $dev name kind n
        if {$name ni $names} continue
        set model [dict get $circuit::models $kind]
        foreach p $params {
            set terms {}
            for {set i 1} {$i <= $n} {incr i} {
                lappend terms "@m.$path.x[string tolower $name]_$i.m$model\[$p\]"
            }
            append out "let dsum = [join $terms { + }]\necho \"@ $key.$name.$p = \$&dsum\"\n"
        }
    }
    return $out
}

# Control lines printing every point of the plot's sweep as
# "@ LABEL.NODE.K = VALUE", VFB as mV about VREF, and "@ LABEL.n = COUNT"
proc sizing::detect::print_sweep {label} {
    variable vref
    set out "let sw_n = length(v(vfb))\necho \"@ $label.n = \$&sw_n\"\n"
    append out "let sw_dv = (v(vfb) - $vref) * 1000\nlet sw_vunder = v(vunder)\nlet sw_vover = v(vover)\n"
    append out "let sw_au = v(xc.au)\nlet sw_ao = v(xc.ao)\nlet sw_k = 0\nwhile sw_k < sw_n\n"
    foreach c {dv vunder vover au ao} {
        append out "  let sw_x = sw_$c\[sw_k\]\n  echo \"@ $label.$c.\$&sw_k = \$&sw_x\"\n"
    }
    append out "  let sw_k = sw_k + 1\nend\n"
    return $out
}

# CORE with a 0 V source in the source lead of each named device, read
# as i(v.xc.vaNAME); ngspice's device values after a dc sweep are not
# those of its last point, so the currents are taken from these
proc sizing::detect::ammeters {core names} {
    foreach name $names {
        if {![regexp -line "^X${name}_1 \\S+ \\S+ (VIN|VSS) " $core -> rail]} { error "detect: no $name fingers to read the current of" }
        set node [string tolower a_$name]
        regsub -all -line "^(X${name}_\\d+ \\S+ \\S+) $rail " $core "\\1 $node " core
        set core [string map [list ".ends ldo_core" "VA$name $rail $node 0\n.ends ldo_core"] $core]
    }
    return $core
}

# An open-loop deck of the core with VFB forced
#   SWEEPS {label from to step}: dc sweeps of VFB, printed point by point
#   GAINS {label vfb}: dVUNDER/dVFB and dVOVER/dVFB over NUDGE about vfb
#   CURRENTS: a label; the load, diode and tail currents of both detectors
#   at the first sweep's last point are printed under it
# Every analysis runs before the first line is printed: ngspice writes its
# notes to stderr, which can split a value line written after them.
proc sizing::detect::sweep_deck {title header sizes core vin sweeps gains {currents ""}} {
    variable vref
    variable sense
    variable nudge
    set devices {MUL MUD MUT MOL MOD MOT}
    if {$currents ne ""} { set core [ammeters $core $devices] }
    set out "* $title\n$header$core"
    append out "XC vin 0 vref sense sense vfb pg vbody vunder vover ldo_core\n"
    append out "VIN vin 0 $vin\nVREF vref 0 $vref\nVSENSE sense 0 $sense\nVF vfb 0 $vref\n"
    # With VFB forced the amplifier's loop is open, so PG is held mid-range;
    # no detector sees PG in dc.
    append out "VPG pg 0 [expr {$vin - 1.0}]\n"
    append out "[start_line xc $vin]\n.option $circuit::options\n.control\n"

    # Analyses
    set dc 0
    set print ""
    foreach s $sweeps {
        lassign $s label from to step
        append out [format "dc vf %.7f %.7f %.7f\n" $from $to $step]
        append print "setplot dc[incr dc]\n" [print_sweep $label]
        if {$dc == 1 && $currents ne ""} {
            foreach d $devices {
                append print "let a_x = i(v.xc.va[string tolower $d])\nlet a_y = a_x\[length(a_x) - 1\]\necho \"@ $currents.$d.id = \$&a_y\"\n"
            }
        }
    }
    foreach g $gains {
        lassign $g label vfb
        append out [format "dc vf %.7f %.7f %.7f\n" [expr {$vfb - $nudge}] [expr {$vfb + $nudge}] $nudge]
        append print "setplot dc[incr dc]\n"
        append print "let g_n = length(v(vfb))\nlet g_dv = v(vfb)\nlet g_u = v(vunder)\nlet g_o = v(vover)\n"
        append print "let g_x = (g_u\[g_n - 1\] - g_u\[0\]) / (g_dv\[g_n - 1\] - g_dv\[0\])\necho \"@ $label.gain_under = \$&g_x\"\n"
        append print "let g_x = (g_o\[g_n - 1\] - g_o\[0\]) / (g_dv\[g_n - 1\] - g_dv\[0\])\necho \"@ $label.gain_over = \$&g_x\"\n"
        append print "echo \"@ $label.gain_points = \$&g_n\"\n"
        append print "let g_x = g_u\[1\]\necho \"@ $label.vunder = \$&g_x\"\n"
        append print "let g_x = g_o\[1\]\necho \"@ $label.vover = \$&g_x\"\n"
    }
    append out "\n* Values\n$print.endc\n.end\n"
    return $out
}

# Control lines of a closed-loop op: currents, nodes, the detectors'
# devices and every capacitance on PG
proc sizing::detect::loop_control {sizes} {
    variable vref
    variable pfet
    set out "let x = -i(vin)\necho \"@ iin = \$&x\"\n@LOAD@\necho \"@ iload = \$&x\"\n"
    append out "let x = (v(xldo.vfb) - $vref) * 1000\necho \"@ dv = \$&x\"\n"
    foreach {key node} {vout vout pg xldo.pg vunder xldo.vunder vover xldo.vover vbody xldo.vbody} {
        append out "let x = v($node)\necho \"@ $key = \$&x\"\n"
    }
    append out [device_sums $sizes xldo.xcore {MUT MOT MUL MOL MUD MOD MUN MUP MON MOP MPN MNB} id op]
    append out [device_sums $sizes xldo.xcore [pg_drains $sizes] {cgdo capbd cdd} op]
    foreach p {cgg cgso cgdo cgbo} {
        set terms {}
        for {set i 1} {$i <= [dict get $sizes pass_fingers]} {incr i} {
            lappend terms "@m.xldo.xpass.xm$i.m$pfet\[$p\]"
        }
        append out "let x = [join $terms { + }]\necho \"@ pass.$p = \$&x\"\n"
    }
    append out "let x = @c.xldo.xcore.xcku_1.c1\[capacitance\]\necho \"@ plate = \$&x\"\n"
    append out "let x = @c.xldo.xcore.xcc_1.c1\[capacitance\]\necho \"@ miller_plate = \$&x\"\n"
    return $out
}

# Core devices whose drain is PG: the amplifier's output
proc sizing::detect::pg_drains {sizes} {
    set out {}
    foreach line [split [circuit::core $sizes] \n] {
        if {[regexp {^X(\w+)_1 PG \S+ \S+ \S+ sky130_fd_pr__[np]fet_} $line -> name]} { lappend out $name }
    }
    if {![llength $out]} { error "detect: no core device drives PG" }
    return $out
}

# A closed-loop deck; the load's current is read from whichever element
# loop_deck draws it with
proc sizing::detect::loop_job {title header sizes pass vin load} {
    variable vref
    set text [circuit::loop_deck $title $header $sizes $pass $vin $load [loop_control $sizes]]
    if {![regsub -line {^(\.nodeset .*)$} $text "\\1\n[start_line xldo.xcore $vin]" text]} { error "detect: the loop deck has no .nodeset line" }
    set element [string trim [lindex [regexp -inline -line -nocase {^[BR]LOAD\s} $text] 0]]
    if {$element ne ""} {
        set read "let x = @[string tolower $element]\[i\]"
    } elseif {$load == 0} {
        set read "let x = 0"
    } else {
        error "detect: the loop deck at $load A has no BLOAD or RLOAD element"
    }
    return [string map [list @LOAD@ $read] $text]
}

# A deck of the pass array and the plates on PG at a settled point, PG
# held through 1 GOhm, one kick swinging the kick plates' far side
#   DIRECTION fall (undershoot, VUNDER to 0) or rise (overshoot, VOVER to VIN)
proc sizing::detect::kick_deck {title header sizes point direction} {
    variable pass_file
    dict with point {}
    set w [dict get $sizes cap_w_um]
    set l [dict get $sizes cap_l_um]
    set kw [dict get $sizes kick_w_um]
    set kl [dict get $sizes kick_l_um]
    set k [dict get $sizes kick_plates]
    set out "* $title\n$header[sizing::slurp [file join $sizing::detect::root $pass_file]]\n"
    append out "XPASS vout pg vin vbody 0 passarray_60\n"
    append out "VIN vin 0 $vin\nVBODY vbody 0 $vbody\nVOUT vout 0 $vout\nVSET pgset 0 $pg\nRHOLD pg pgset 1e9\n"
    append out [circuit::caps CC pg vout $w $l [dict get $sizes miller_plates]]
    append out [circuit::caps CO pg 0 $kw $kl $k]
    append out [circuit::caps CK pg kick $kw $kl $k]
    lassign [expr {$direction eq "fall" ? [list $vin 0] : [list 0 $vin]}] from to
    append out "VKICK kick 0 PWL(0 $from 10n $from 30n $to)\n"
    append out ".option $circuit::options\n.control\ntran 0.05n 80n\n"
    append out "meas tran before find v(pg) at=9n\nmeas tran after find v(pg) at=80n\n"
    append out "let x = after - before\necho \"@ dpg = \$&x\"\n.endc\n.end\n"
    return $out
}

#---------------------------------------------------------------
# Retries
#---------------------------------------------------------------

# A start on the bias nodes of the core at PATH
proc sizing::detect::start_line {path vin} {
    variable vref
    return ".nodeset v($path.rs)=$vref v($path.pb)=[expr {$vin - 1.15}] v($path.nbias)=0.85"
}

# TEXT as attempt K runs it: 0 as written, 1 without the start on the
# bias nodes, 2 with more source steps, 3 both, 4 with spice3 gmin steps
proc sizing::detect::attempt {text k} {
    set options ".option $circuit::options\n"
    if {[string first $options $text] < 0} { error "detect: a deck without the option line '[string trim $options]'" }
    if {$k in {1 3}} { regsub -line {^\.nodeset v\([a-z.]*rs\)=.*$\n} $text "" text }
    if {$k in {2 3}} { set text [string map [list $options "$options.option itl6=200\n"] $text] }
    if {$k == 4} { set text [string map [list $options "$options.option gminsteps=10\n"] $text] }
    return $text
}

# Runs JOBS {name text} and returns dict name -> {attempt stdout}. A deck
# that voids its run, or whose output CHECK (a command taking name and
# text) refuses, is run again as the next attempt, and fails after the
# last. Some points meet a model expression that overflows during gmin
# stepping, or settle on a false solution, though another start or more
# steps finds a true one; every output used still passes CHECK.
proc sizing::detect::run_attempts {jobs root workers {check ""}} {
    set original [dict create]
    set tries [dict create]
    foreach job $jobs {
        dict set original {*}$job
        dict set tries [lindex $job 0] 0
    }
    set done [dict create]
    set pending [dict keys $original]
    set round 0
    while {[llength $pending]} {
        set batch [lmap name $pending {list $name [attempt [dict get $original $name] [dict get $tries $name]]}]
        if {[catch {sizing::run_all $batch [file join $root r$round] $workers} out]} {
            if {![regexp {sizing: \S*?([A-Za-z0-9_.-]+)\.sp: ngspice} $out -> name] || $name ni $pending} { error $out }
            dict incr tries $name
            if {[dict get $tries $name] > 4} { error "detect: $name failed every attempt: $out" }
            incr round
            continue
        }
        set pending {}
        dict for {name text} $out {
            if {$check ne "" && [catch {{*}$check $name $text} why]} {
                dict incr tries $name
                if {[dict get $tries $name] > 4} { error "detect: $name failed every attempt: $why" }
                lappend pending $name
            } else {
                dict set done $name [list [dict get $tries $name] $text]
            }
        }
        incr round
    }
    return $done
}

proc sizing::detect::loop_check {name text} {
    set values [sizing::values $text $name.sp]
    if {[llength [info commands circuit::converged]]} { circuit::converged $values $name.sp }
    excess $values $name.sp
}

#---------------------------------------------------------------
# Reading runs
#---------------------------------------------------------------

# Points {dv vunder vover au ao} of sweep LABEL in VALUES, in order
proc sizing::detect::sweep_points {values label deck} {
    variable columns
    set n [sizing::value $values $label.n $deck]
    if {$n != round($n) || $n < 2} { error "detect: $deck: sweep $label holds $n points" }
    set out {}
    for {set k 0} {$k < round($n)} {incr k} {
        lappend out [lmap c $columns {sizing::value $values $label.$c.$k $deck}]
    }
    return $out
}

# VFB - VREF in mV where COLUMN of POINTS crosses LEVEL, linear between the
# two points about it; SENSE rise or fall as VFB rises. No crossing, more
# than one, or one the wrong way fails: a detector that never trips is no pass.
proc sizing::detect::crossing {points column level sense what} {
    variable columns
    set i [lsearch -exact $columns $column]
    if {$i < 1} { error "detect: no column $column in a sweep" }
    if {$sense ni {rise fall}} { error "detect: sense '$sense' is not rise or fall" }
    if {[llength $points] < 2} { error "detect: $what: a sweep of [llength $points] points" }
    set found {}
    set previous ""
    foreach p $points {
        if {[llength $p] != [llength $columns]} { error "detect: $what: a point '$p' of [llength $p] values" }
        foreach v $p { if {![string is double -strict $v]} { error "detect: $what: value '$v' is not a number" } }
        lassign $p x y
        set y [lindex $p $i]
        if {$previous ne ""} {
            lassign $previous xa ya
            if {$x <= $xa} { error "detect: $what: VFB does not rise through the sweep ($xa then $x mV)" }
            if {($ya >= $level) != ($y >= $level)} {
                lappend found [list $xa $ya $x $y]
            }
        }
        set previous [list $x $y]
    }
    if {![llength $found]} { error "detect: $what never crosses $level V" }
    if {[llength $found] > 1} { error "detect: $what crosses $level V [llength $found] times" }
    lassign [lindex $found 0] xa ya xb yb
    if {($sense eq "rise") != ($yb > $ya)} { error "detect: $what crosses $level V the wrong way" }
    return [expr {$xa + ($level - $ya) * ($xb - $xa) / ($yb - $ya)}]
}

# Trips of one sweep at VIN, mV: dict under over au ao, or those of KEYS
proc sizing::detect::trips {points vin what {keys {under over au ao}}} {
    set half [expr {$vin / 2.0}]
    set out [dict create]
    foreach {key column sense} {under vunder rise over vover rise au au fall ao ao fall} {
        if {$key ni $keys} continue
        dict set out $key [crossing $points $column $half $sense "$what $column"]
    }
    return $out
}

# Current out of VIN less the load's, uA; a point outside 0 to 100 uA is a
# wrong solution that ngspice did not flag and fails
proc sizing::detect::excess {values deck} {
    variable excess_max_ua
    set ua [expr {([sizing::value $values iin $deck] - [sizing::value $values iload $deck]) * 1e6}]
    if {![table::inside $ua 0 $excess_max_ua]} {
        error "detect: $deck: VIN gives [format %.4g $ua] uA more than the load, outside 0 to $excess_max_ua uA (a wrong operating point)"
    }
    return $ua
}

# Error amplifier's 3 sigma offset at VFB, mV: dict value source. The
# amplifier study's samples (column offset_mv, VFB - VREF) give it when
# they are there; a table there that cannot be read fails.
proc sizing::detect::amp_offset {path} {
    variable amp_pelgrom_mv
    if {![file exists $path]} { return [dict create value $amp_pelgrom_mv source "Pelgrom estimate"] }
    set rows [table::read $path {}]
    set offsets {}
    foreach row $rows {
        if {![dict exists $row offset_mv]} { error "detect: $path has no column offset_mv" }
        lappend offsets [dict get $row offset_mv]
    }
    set sigma [lindex [table::stats $offsets] 1]
    return [dict create value [expr {3 * $sigma}] source "3 sigma of the [llength $offsets] samples of sizing/amp/offset.csv"]
}

#---------------------------------------------------------------
# Checks
#---------------------------------------------------------------

# Window of one trip, mV: dict shift inner outer
proc sizing::detect::margins {trip settle detector amp} {
    foreach v [list $trip $settle $detector $amp] {
        if {![string is double -strict $v]} { error "detect: margin input '$v' is not a number" }
    }
    set shift [expr {hypot($detector, $amp)}]
    return [dict create shift $shift \
        inner [expr {abs($trip) - $shift - abs($settle)}] \
        outer [expr {abs($trip) + $shift + abs($settle)}]]
}

# 1 when the inner margin is at least 5 mV, and the outer at most 50 mV
proc sizing::detect::inner_ok {inner} {
    variable inner_min_mv
    return [table::inside $inner $inner_min_mv ""]
}

proc sizing::detect::outer_ok {outer} {
    variable outer_max_mv
    return [table::inside $outer "" $outer_max_mv]
}

# 1 when VUNDER and VOVER lie within 10% of VIN of VIN and of 0
proc sizing::detect::idle {vin vunder vover} {
    variable idle_fraction
    set band [expr {$idle_fraction * $vin}]
    return [expr {[table::inside $vunder [expr {$vin - $band}] ""] && [table::inside $vover "" $band]}]
}

proc sizing::detect::gain_ok {gain} {
    variable gain_max
    if {![string is double -strict $gain]} { error "detect: gain '$gain' is not a number" }
    return [expr {abs($gain) < $gain_max}]
}

proc sizing::detect::tail_ok {ua} {
    variable tail_max_ua
    return [table::inside $ua "" $tail_max_ua]
}

# 3 sigma of SIDE at TEMP from SETS {temp vin side three_sigma}: the
# greatest of the sets at the nearest temperature
proc sizing::detect::nearest_sigma {temp side sets} {
    set best ""
    set value ""
    foreach s $sets {
        lassign $s t vin sd sigma
        if {$sd ne $side} continue
        if {![string is double -strict $sigma]} { error "detect: 3 sigma '$sigma' is not a number" }
        set d [expr {abs($t - $temp)}]
        if {$best eq "" || $d < $best} {
            set best $d
            set value $sigma
        } elseif {$d == $best && $sigma > $value} {
            set value $sigma
        }
    }
    if {$value eq ""} { error "detect: no sample set of the $side detector" }
    return $value
}

# Gate step of a kick, V: VIN times the kick plates' share of PG, the
# other detector's plates the same
proc sizing::detect::kick_step {vin plates plate cpass camp cmiller} {
    set kick [expr {$plates * $plate}]
    return [expr {$vin * $kick / ($kick + $cpass + $camp + $cmiller + $kick)}]
}

# Largest kick capacitance whose step at VIN stays under SWING, F: the
# other detector's plates are the same size
proc sizing::detect::kick_limit {vin swing cpass camp cmiller} {
    if {$vin <= 2 * $swing} { return Inf }
    return [expr {$swing * ($cpass + $camp + $cmiller) / ($vin - 2 * $swing)}]
}

# Largest plate count whose greatest step stays under the least swing:
# dict plates step swing, and table rows {plates step swing ok} up to the
# first count that fails. CASES are dicts vin plate cpass camp cmiller.
proc sizing::detect::pick_plates {cases swings most} {
    if {![llength $cases] || ![llength $swings]} { error "detect: no kick cases or swings to pick plates from" }
    set swing ""
    foreach s $swings {
        if {![string is double -strict $s]} { error "detect: swing '$s' is not a number" }
        if {$swing eq "" || $s < $swing} { set swing $s }
    }
    set rows {}
    set chosen 0
    set chosen_step ""
    for {set k 1} {$k <= $most} {incr k} {
        set step ""
        foreach c $cases {
            dict with c {
                set v [kick_step $vin $k $plate $cpass $camp $cmiller]
            }
            if {$step eq "" || $v > $step} { set step $v }
        }
        set ok [expr {$step < $swing}]
        lappend rows [list $k $step $swing $ok]
        if {!$ok} break
        set chosen $k
        set chosen_step $step
    }
    return [dict create plates $chosen step $chosen_step swing $swing rows $rows]
}

#---------------------------------------------------------------
# Study
#---------------------------------------------------------------

proc sizing::detect::tag {args} {
    return [string map {. p - m} [join $args _]]
}

proc sizing::detect::corner_temp {name} {
    set c [lsearch -inline -index 0 [sizing::corners] $name]
    if {$c eq ""} { error "detect: no corner $name" }
    return [lindex $c 2]
}

proc sizing::detect::run {workers sizes out_dir {build ""}} {
    variable root
    variable vins
    variable vref
    variable loads
    variable span
    variable coarse
    variable fine
    variable margin
    variable seeds
    variable sample_sets
    variable pass_file
    variable plates_max
    variable only
    if {$build eq ""} { set build [file join $root build sizing detect] }
    set core [circuit::core $sizes]
    set pass [file join $root $pass_file]
    set corners [lmap c [sizing::corners] {lindex $c 0}]
    # A trial's corners keep those of the sample sets, which need their nominal trips
    if {[llength $only]} {
        set keep [concat $only [lmap set $sample_sets {lindex $set 0}]]
        set corners [lmap c $corners {expr {$c in $keep ? $c : [continue]}}]
    }
    set started [clock milliseconds]

    # Pass 1: closed loop, coarse sweeps, samples
    set jobs {}
    foreach c $corners {
        foreach vin $vins {
            foreach {ltag load} $loads {
                lappend jobs [list [tag loop $c $vin $ltag] [loop_job "detectors at rest, $c, VIN $vin V, $ltag" \
                    [sizing::corner $c] $sizes $pass $vin $load]]
            }
        }
    }
    set out1 [run_attempts $jobs [file join $build loop] $workers sizing::detect::loop_check]
    set jobs {}
    set sweep [list [list c [expr {$vref - $span}] [expr {$vref + $span}] $coarse]]
    foreach c $corners {
        foreach vin $vins {
            lappend jobs [list [tag trip $c $vin] [sweep_deck "detector trips, $c, VIN $vin V" [sizing::corner $c] $sizes $core $vin $sweep {}]]
        }
    }
    set out1 [dict merge $out1 [run_attempts $jobs [file join $build trip] $workers]]
    foreach set $sample_sets {
        lassign $set c vin
        set jobs {}
        for {set s 1} {$s <= $seeds} {incr s} {
            lappend jobs [list [tag mc $c $vin s$s] [sweep_deck "detector trips, $c, VIN $vin V, sample $s" [sizing::corner $c $s] $sizes $core $vin $sweep {} top]]
        }
        set out1 [dict merge $out1 [run_attempts $jobs [file join $build [tag mc $c $vin]] $workers]]
    }
    set t1 [clock milliseconds]

    # Closed loop
    set loop [dict create]
    foreach c $corners {
        foreach vin $vins {
            foreach {ltag load} $loads {
                set name [tag loop $c $vin $ltag]
                lassign [dict get $out1 $name] k text
                set values [sizing::values $text $name.sp]
                dict set values excess [excess $values $name.sp]
                dict set values attempt $k
                dict set loop $c $vin $ltag $values
            }
        }
    }

    # Coarse trips and the fine windows about them
    set coarse_trips [dict create]
    set jobs {}
    foreach c $corners {
        foreach vin $vins {
            set name [tag trip $c $vin]
            set t [trips [sweep_points [sizing::values [lindex [dict get $out1 $name] 1] $name.sp] c $name.sp] $vin $name]
            dict set coarse_trips $c $vin $t
            set gains {}
            foreach {ltag load} $loads {
                lappend gains [list $ltag [expr {$vref + [dict get $loop $c $vin $ltag dv] / 1000.0}]]
            }
            lappend jobs [list [tag fine $c $vin] [sweep_deck "detector trips, fine, $c, VIN $vin V" [sizing::corner $c] $sizes $core $vin [fine_sweeps $t] $gains]]
        }
    }
    set sample_coarse [dict create]
    foreach set $sample_sets {
        lassign $set c vin
        for {set s 1} {$s <= $seeds} {incr s} {
            set name [tag mc $c $vin s$s]
            set values [sizing::values [lindex [dict get $out1 $name] 1] $name.sp]
            set t [trips [sweep_points $values c $name.sp] $vin $name]
            dict set sample_coarse $c $vin $s [list $t $values]
            lappend jobs [list [tag mcfine $c $vin s$s] [sweep_deck "detector trips, fine, $c, VIN $vin V, sample $s" [sizing::corner $c $s] $sizes $core $vin [fine_sweeps $t] {}]]
        }
    }

    # Pass 2: fine sweeps and the gain at each settled point
    set out2 [run_attempts $jobs [file join $build fine] $workers]
    set t2 [clock milliseconds]

    set trip_rows {}
    set fine_trips [dict create]
    foreach c $corners {
        foreach vin $vins {
            set name [tag fine $c $vin]
            set values [sizing::values [lindex [dict get $out2 $name] 1] $name.sp]
            set t [fine_trips $values $vin $name [dict get $coarse_trips $c $vin]]
            dict set fine_trips $c $vin $t
            foreach {ltag load} $loads {
                foreach key {gain_under gain_over vunder vover} {
                    dict set loop $c $vin $ltag open_$key [sizing::value $values $ltag.$key $name.sp]
                }
            }
            lappend trip_rows [list $c $vin {*}[lmap k {under over au ao} {format %.3f [dict get $t $k]}]]
        }
    }

    # Mismatch
    set sample_rows {}
    set sigma_rows {}
    set sigmas {}
    foreach set $sample_sets {
        lassign $set c vin
        set lists [dict create]
        for {set s 1} {$s <= $seeds} {incr s} {
            set name [tag mcfine $c $vin s$s]
            lassign [dict get $sample_coarse $c $vin $s] tc values1
            set t [fine_trips [sizing::values [lindex [dict get $out2 $name] 1] $name.sp] $vin $name $tc]
            set row [list $c $vin $s {*}[lmap k {under over au ao} {format %.3f [dict get $t $k]}]]
            foreach d {MUL MUD MUT MOL MOD MOT} {
                lappend row [format %.5g [expr {abs([sizing::value $values1 top.$d.id $name.sp]) * 1e6}]]
            }
            lappend sample_rows $row
            foreach k {under over} { dict lappend lists $k [dict get $t $k] }
            foreach {k load diode} {under MUL MUD over MOL MOD} {
                set l [expr {abs([sizing::value $values1 top.$load.id $name.sp])}]
                set d [expr {abs([sizing::value $values1 top.$diode.id $name.sp])}]
                dict lappend lists ${k}_ratio [expr {$l / $d}]
            }
        }
        set nominal [dict get $fine_trips $c $vin]
        set wide [dict get $sizes det_wide_n]
        set narrow [dict get $sizes det_narrow_n]
        foreach {k first ratio} [list under au [expr {double($narrow) / $wide}] over ao [expr {double($wide) / $narrow}]] {
            lassign [table::stats [dict get $lists $k]] mean sigma
            # Part of each sample's trip its load mirror explains: the VFB side
            # must carry m times the replica's current, so the pair balances at
            # n UT ln(m narrow / wide), n UT from the first stage's nominal trip
            set nut [expr {[dict get $nominal $first] / log($ratio)}]
            set part {}
            set rest {}
            foreach trip [dict get $lists $k] m [dict get $lists ${k}_ratio] {
                set p [expr {$nut * log($m)}]
                lappend part $p
                lappend rest [expr {$trip - $p}]
            }
            set part_sigma [lindex [table::stats $part] 1]
            set rest_sigma [lindex [table::stats $rest] 1]
            lappend sigma_rows [list $c $vin $k [format %.3f [dict get $nominal $k]] [format %.3f $mean] \
                [format %.3f $sigma] [format %.3f [expr {3 * $sigma}]] [format %.3f $nut] \
                [format %.3f $part_sigma] [format %.3f $rest_sigma] [llength [dict get $lists $k]]]
            lappend sigmas [list [corner_temp $c] $vin $k [expr {3 * $sigma}]]
        }
    }

    # Window
    set amp [amp_offset [file join $root sizing amp offset.csv]]
    set window_rows {}
    foreach c $corners {
        foreach vin $vins {
            set settle 0.0
            foreach {ltag load} $loads {
                set d [expr {abs([dict get $loop $c $vin $ltag dv])}]
                if {$d > $settle} { set settle $d }
            }
            foreach k {under over} {
                set trip [dict get $fine_trips $c $vin $k]
                set det [nearest_sigma [corner_temp $c] $k $sigmas]
                set m [margins $trip $settle $det [dict get $amp value]]
                lappend window_rows [list $c $vin $k [format %.3f $trip] [format %.3f $settle] [format %.3f $det] \
                    [format %.3f [dict get $amp value]] [format %.3f [dict get $m shift]] \
                    [format %.3f [dict get $m inner]] [format %.3f [dict get $m outer]] \
                    [inner_ok [dict get $m inner]] [outer_ok [dict get $m outer]]]
            }
        }
    }

    # Rest
    set rest_rows {}
    foreach c $corners {
        foreach vin $vins {
            foreach {ltag load} $loads {
                set v [dict get $loop $c $vin $ltag]
                set tu [expr {abs([dict get $v op.MUT.id]) * 1e6}]
                set to [expr {abs([dict get $v op.MOT.id]) * 1e6}]
                set gu [dict get $v open_gain_under]
                set go [dict get $v open_gain_over]
                lappend rest_rows [list $c $vin $load [format %.4f [dict get $v dv]] [format %.4f [dict get $v pg]] \
                    [format %.5f [dict get $v vunder]] [format %.5g [dict get $v vover]] \
                    [format %.4f $tu] [format %.4f $to] \
                    [format %.4g [expr {abs([dict get $v op.MUN.id]) * 1e9}]] [format %.4g [expr {abs([dict get $v op.MOP.id]) * 1e9}]] \
                    [format %.3g $gu] [format %.3g $go] [format %.3f [dict get $v excess]] [dict get $v attempt] [expr {[dict exists $v loop_method] ? int([dict get $v loop_method]) : 1}] [format %.5f [dict get $v open_vunder]] \
                    [expr {[idle $vin [dict get $v vunder] [dict get $v vover]] && [tail_ok $tu] && [tail_ok $to] && [gain_ok $gu] && [gain_ok $go]}]]
            }
        }
    }

    # Kick: the step at each corner from the lesser PG capacitance of 100 uA and 10 mA
    set kick [dict create]
    foreach c $corners {
        foreach vin $vins {
            set parts {}
            foreach ltag {l100u l10m} {
                set v [dict get $loop $c $vin $ltag]
                set cpass [expr {[dict get $v pass.cgg] + [dict get $v pass.cgso] + [dict get $v pass.cgdo] + [dict get $v pass.cgbo]}]
                set camp 0.0
                foreach d [pg_drains $sizes] {
                    set camp [expr {$camp + abs([dict get $v op.$d.cgdo]) + abs([dict get $v op.$d.capbd]) + abs([dict get $v op.$d.cdd])}]
                }
                lappend parts [list $cpass $camp [dict get $v plate] [expr {[dict get $sizes miller_plates] * [dict get $v miller_plate]}]]
            }
            set least [lindex [lsort -real -index 0 $parts] 0]
            lassign $least cpass camp plate cmiller
            dict set kick $c $vin [dict create vin $vin plate $plate cpass $cpass camp $camp cmiller $cmiller \
                cpass_100u [lindex $parts 0 0] cpass_10m [lindex $parts 1 0] \
                swing [expr {[dict get $loop $c $vin l100u pg] - [dict get $loop $c $vin l10m pg]}]]
        }
    }
    set cases {}
    set swings {}
    foreach c $corners {
        set k [dict get $kick $c 4.5]
        lappend cases [dict filter $k key vin plate cpass camp cmiller]
        lappend swings [dict get $k swing]
    }
    set pick [pick_plates $cases $swings $plates_max]
    set plates [dict get $pick plates]
    set chosen [expr {$plates > 0 ? $plates : 1}]
    set least [dict create]
    foreach vin $vins {
        dict set least $vin [lindex [lsort -real [lmap c $corners {dict get $kick $c $vin swing}]] 0]
    }
    set kick_rows {}
    foreach c $corners {
        foreach vin $vins {
            set k [dict get $kick $c $vin]
            dict with k {}
            set limit [kick_limit $vin [dict get $least $vin] $cpass $camp $cmiller]
            set step [kick_step $vin $chosen $plate $cpass $camp $cmiller]
            set v [dict get $loop $c $vin l100u]
            set release_under [expr {$chosen * $plate * $vin / ([dict get $sizes det_release_n] * abs([dict get $v op.MPN.id]))}]
            set release_over [expr {$chosen * $plate * $vin / ([dict get $sizes det_release_n] * abs([dict get $v op.MNB.id]))}]
            lappend kick_rows [list $c $vin [format %.4f [dict get $loop $c $vin l100u pg]] [format %.4f [dict get $loop $c $vin l10m pg]] \
                [format %.4f $swing] [format %.4f [expr {$plate * 1e12}]] [format %.4f [expr {$cmiller * 1e12}]] [format %.4f [expr {$cpass_100u * 1e12}]] \
                [format %.4f [expr {$cpass_10m * 1e12}]] [format %.4f [expr {$camp * 1e12}]] [format %.4f [expr {($cpass + $camp + $cmiller + $chosen * $plate) * 1e12}]] \
                $chosen [format %.4f $step] [format %.3f [expr {$step / $swing}]] \
                [format %.3f [expr {$release_under * 1e6}]] [format %.3f [expr {$release_over * 1e6}]] [format %.4f [expr {$limit * 1e12}]]]
        }
    }

    # Pass 3: the step by transient, at tt_27 and the corner of the greatest step
    set worst [table::worst [lmap r $kick_rows {dict create corner [lindex $r 0] vin [lindex $r 1] step [lindex $r 12]}] step max]
    set checks [list [list tt_27 4.5] [list [dict get $worst corner] [dict get $worst vin]]]
    set checks [lsort -unique $checks]
    set trial [dict replace $sizes kick_plates $chosen]
    set jobs {}
    foreach pair $checks {
        lassign $pair c vin
        foreach {ltag direction} {l100u fall l10m rise} {
            set v [dict get $loop $c $vin $ltag]
            set point [dict create vin $vin vbody [dict get $v vbody] vout [dict get $v vout] pg [dict get $v pg]]
            lappend jobs [list [tag kick $c $vin $ltag] [kick_deck "kick on PG, $c, VIN $vin V, $ltag" [sizing::corner $c] $trial $point $direction]]
        }
    }
    set out3 [run_attempts $jobs [file join $build kick] $workers]
    set check_rows {}
    foreach pair $checks {
        lassign $pair c vin
        foreach {ltag direction} {l100u fall l10m rise} {
            set name [tag kick $c $vin $ltag]
            set dpg [sizing::value [sizing::values [lindex [dict get $out3 $name] 1] $name.sp] dpg $name.sp]
            set v [dict get $loop $c $vin $ltag]
            set cpass [expr {[dict get $v pass.cgg] + [dict get $v pass.cgso] + [dict get $v pass.cgdo] + [dict get $v pass.cgbo]}]
            set formula [kick_step $vin $chosen [dict get $v plate] $cpass 0.0 [expr {[dict get $sizes miller_plates] * [dict get $v miller_plate]}]]
            lappend check_rows [list $c $vin [expr {$ltag eq "l100u" ? 100e-6 : 10e-3}] $direction \
                [format %.4f [expr {abs($dpg)}]] [format %.4f $formula] [format %.4f [expr {abs($dpg) / $formula}]]]
        }
    }
    set t3 [clock milliseconds]

    # Tables
    set decks 0
    set later 0
    foreach out [list $out1 $out2 $out3] {
        dict for {name result} $out {
            incr decks
            incr later [lindex $result 0]
        }
    }
    set runs "$decks decks on $workers workers, $later later attempts"
    set gen "Generated by sizing/detect.tcl; do not edit."
    table::write [file join $out_dir trips.csv] {corner vin_v under_mv over_mv au_mv ao_mv} $trip_rows \
        "$gen VFB - VREF where VUNDER and VOVER cross VIN/2 (rising as VFB rises) and au and ao cross VIN/2 (falling), open loop with VFB forced, fine sweep [expr {$fine * 1e3}] mV."
    table::write [file join $out_dir samples.csv] {corner vin_v seed under_mv over_mv au_mv ao_mv mul_ua mud_ua mut_ua mol_ua mod_ua mot_ua} $sample_rows \
        "$gen Trips of $seeds fixed-seed mismatch samples, mV; load, diode and tail currents at VFB = VREF + [expr {$span * 1e3}] mV, uA."
    table::write [file join $out_dir mismatch.csv] {corner vin_v side nominal_mv mean_mv sigma_mv three_sigma_mv nut_mv mirror_sigma_mv rest_sigma_mv samples} $sigma_rows \
        "$gen Spread of the trips over the samples; nut: n UT from the first stage's nominal trip (au, ao) over ln(wide/narrow); mirror_sigma: the part the load mirror's ratio (MUL/MUD, MOL/MOD at the sweep's top) explains, n UT ln m; rest_sigma: what remains (the pair and the second stage)."
    table::write [file join $out_dir window.csv] {corner vin_v side trip_mv settle_mv detector_3sigma_mv amp_3sigma_mv shift_mv inner_mv outer_mv inner_ok outer_ok} $window_rows \
        "$gen At VFB, mV. settle: greatest |VFB - VREF| of the closed loop at 0, 100 uA and 10 mA. detector_3sigma: the sample set at the nearest temperature. amp_3sigma: [dict get $amp source]. shift = RSS of the two. inner = |trip| - shift - settle (at least $sizing::detect::inner_min_mv); outer = |trip| + shift + settle (at most $sizing::detect::outer_max_mv)."
    table::write [file join $out_dir rest.csv] {corner vin_v load_a dv_mv pg_v vunder_v vover_v tail_under_ua tail_over_ua second_under_na second_over_na gain_under gain_over excess_ua attempt method vunder_open_v ok} $rest_rows \
        "$gen Closed-loop operating points. dv: VFB - VREF. tail: MUT and MOT. second: the off device of each second stage (MUN and MOP). gain: dV/dVFB over [expr {2 * $sizing::detect::nudge * 1e3}] mV about the settled VFB, open loop. excess: current out of VIN less the load's. attempt: 0 when the deck ran as written, else the later attempt whose run was used (1 without the start on the bias nodes, 2 more source steps, 3 both, 4 spice3 gmin steps). method: the op method of circuit::loop_deck that held (1 the plain op). vunder_open: VUNDER at the settled VFB in the open-loop deck. ok: idle within [expr {$sizing::detect::idle_fraction * 100}]% of VIN, tails at most $sizing::detect::tail_max_ua uA, gains under $sizing::detect::gain_max."
    table::write [file join $out_dir kick.csv] {corner vin_v pg_100u_v pg_10m_v swing_v plate_pf cmiller_pf cpass_100u_pf cpass_10m_pf camp_pf cpg_pf kick_plates step_v step_over_swing release_under_us release_over_us kick_limit_pf} $kick_rows \
        "$gen swing: PG at 100 uA less PG at 10 mA. cpg: the lesser pass array capacitance of the two loads plus the amplifier's output, the Miller plates and the other detector's kick plates. plate: one kick plate (kick_w_um x kick_l_um). cmiller: every Miller plate. step: VIN times the kick plates' share. release: kick plates times VIN over the release current (det_release_n units). kick_limit: the largest kick capacitance whose step stays under the least swing at that VIN."
    table::write [file join $out_dir plates.csv] {kick_plates greatest_step_v least_swing_v ok} \
        [lmap r [dict get $pick rows] {list [lindex $r 0] [format %.4f [lindex $r 1]] [format %.4f [lindex $r 2]] [lindex $r 3]}] \
        "$gen VIN 4.5 V, every corner: the greatest kick step against the least gate swing."
    table::write [file join $out_dir check.csv] {corner vin_v load_a direction step_tran_v step_formula_v ratio} $check_rows \
        "$gen The kick step by transient (pass array and plates, PG held through 1 GOhm) against VIN times the plates' share with the array's capacitance at the operating point; the amplifier's output is in neither."
    set most [lindex [lsort -real [lmap r $kick_rows {expr {[lindex $r 1] == 4.5 ? [lindex $r end] : [continue]}}]] 0]
    if {$plates > 0} {
        set reason "[format %.3f [dict get $pick step]] V greatest step at VIN 4.5 V under the least swing of [format %.3f [dict get $pick swing]] V and a kick capacitor under $most pF"
    } else {
        set reason "one plate steps the gate [format %.3f [lindex [dict get $pick rows] 0 1]] V against the least swing of [format %.3f [dict get $pick swing]] V at VIN 4.5 V and the kick capacitor must stay under $most pF"
    }
    table::write [file join $out_dir sizes.csv] {key value} [lmap k [lsort [dict keys $sizes]] {list $k [dict get $sizes $k]}] \
        "$gen The sizes these runs read."
    table::write [file join $out_dir choice.csv] {kick_w_um kick_l_um kick_plates reason} \
        [list [list [dict get $sizes kick_w_um] [dict get $sizes kick_l_um] $plates $reason]] "$gen Kick plates of each detector."
    puts "detect: $runs, [format %.1f [expr {($t1 - $started) / 1000.0}]] + [format %.1f [expr {($t2 - $t1) / 1000.0}]] + [format %.1f [expr {($t3 - $t2) / 1000.0}]] s"
    return [dict create plates $plates]
}

# Fine sweeps about the coarse trips: one about under and au, one about over and ao
proc sizing::detect::fine_sweeps {coarse_trips} {
    variable vref
    variable fine
    variable margin
    set out {}
    foreach {label a b} {fu under au fo over ao} {
        set lo [expr {min([dict get $coarse_trips $a], [dict get $coarse_trips $b]) / 1000.0 - $margin}]
        set hi [expr {max([dict get $coarse_trips $a], [dict get $coarse_trips $b]) / 1000.0 + $margin}]
        set lo [expr {floor($lo / $fine) * $fine}]
        set hi [expr {ceil($hi / $fine) * $fine}]
        lappend out [list $label [expr {$vref + $lo}] [expr {$vref + $hi}] $fine]
    }
    return $out
}

# Trips of a fine run; each must lie within a coarse step of the coarse one
proc sizing::detect::fine_trips {values vin deck coarse_trips} {
    variable coarse
    set out [dict merge [trips [sweep_points $values fu $deck] $vin $deck {under au}] \
        [trips [sweep_points $values fo $deck] $vin $deck {over ao}]]
    dict for {k v} $out {
        if {abs($v - [dict get $coarse_trips $k]) > $coarse * 1000} {
            error "detect: $deck: $k trips at [format %.3f $v] mV, [format %.3f [dict get $coarse_trips $k]] mV in the coarse sweep"
        }
    }
    return $out
}

#---------------------------------------------------------------
# Command line
#---------------------------------------------------------------

proc sizing::detect::main {argv} {
    variable root
    variable workers
    variable only
    variable seeds
    set n $workers
    set changes {}
    set trial 0
    set out_dir ""
    foreach {flag value} $argv {
        switch -- $flag {
            -workers { set n $value }
            -out     { set out_dir $value }
            -set {
                if {![regexp {^([a-z_]+)=(\S+)$} $value -> key v]} { error "detect: -set '$value' is not NAME=VALUE" }
                lappend changes $key $v
            }
            -corners { set only [split $value ,]; set trial 1 }
            -seeds   { set seeds $value; set trial 1 }
            default { error "usage: tclsh sizing/detect.tcl ?-workers K? ?-set NAME=VALUE ...? ?-corners A,B? ?-seeds N? ?-out DIR?" }
        }
    }
    uplevel #0 [list source [file join $root sizing sizes.tcl]]
    set sizes [circuit::sizes]
    foreach {key v} $changes {
        if {![dict exists $sizes $key]} { error "detect: no size $key" }
        dict set sizes $key $v
    }
    # Trials never write the committed tables
    if {[llength $changes]} { set trial 1 }
    if {$out_dir eq ""} {
        set out_dir [expr {$trial ? [file join $root build sizing detect try] : [file join $root sizing detect]}]
    } elseif {$trial && [file normalize $out_dir] eq [file join $root sizing detect]} {
        error "detect: a trial does not write sizing/detect"
    }
    run $n $sizes $out_dir [expr {$trial ? [file join $out_dir runs] : ""}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::detect::main $argv
}
