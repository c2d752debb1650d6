#!/usr/bin/env tclsh
#---------------------------------------------------------------
# fbb.tcl --- pass array leakage against forward body bias
#---------------------------------------------------------------
# Run from the project's root after `make extract`:
#   tclsh sizing/fbb.tcl ?-workers N? ?-extracted NETLIST?
# Writes sizing/fbb/*.csv (generated, committed with this file) and
# build/sizing/fbb/leakage.svg; the runs go in build/sizing/fbb/.

source [file join [file dirname [file normalize [info script]]] lib ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] lib plot.tcl]
source [file join [file dirname [file normalize [info script]]] lib table.tcl]

namespace eval sizing::fbb {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable limit_na  100.0
    variable vout      3.0
    variable vins      {3.3 4.5}
    variable device    sky130_fd_pr__pfet_g5v0d10v5

    # Sweep grid, V
    variable bias_end  0.7
    variable coarse    0.025
    variable fine      0.005

    # Fine steps where N = 16 to 64 fingers leak 30 to 300 nA
    variable band_na   {30.0 300.0}
    variable band_n    {16 64}

    # Kit pnp sizes: emitter area um2, perimeter um
    variable pnp_small {name sky130_fd_pr__pnp_05v5_W0p68L0p68 area 0.4624 perim 2.72}
    variable pnp_large {name sky130_fd_pr__pnp_05v5_W3p40L3p40 area 11.56 perim 13.6}

    # p+ to n-well saturation currents of pfet_g5v0d10v5 (phv_model.21):
    # jss 2.1483e-5 A/m2 and jsws 4.02e-12 A/m, in A/um2 and A/um
    variable js        2.1483e-17
    variable jsw       4.02e-18

    # Emitter scaling of the small pnp: perimeter, the largest of the three
    # rules for the finger and within 6% of a fit to both kit sizes
    variable pnp_rule  perimeter

    # Biases of the PNP scaling check, V
    variable check_biases {0.4 0.5 0.6}

    # Curves kept with every part: {corner VIN}
    variable detail_curves {{ff_125 4.5} {ff_125 3.3} {fs_27 4.5} {fs_m40 4.5} {tt_27 3.3}}
}

#---------------------------------------------------------------
# Junction geometry
#---------------------------------------------------------------

# Per-finger geometry of an extracted pass array: {n W L interior
# {as ps ad pd} end {as ps ad pd}}. The source is the terminal on a net
# named S__*, whatever Magic's terminal order.
proc sizing::fbb::geometry {path} {
    variable device
    if {![file readable $path]} { error "fbb: no extracted netlist $path (run make extract)" }
    set kinds [dict create]
    set n 0
    set lineno 0
    foreach line [split [sizing::slurp $path] \n] {
        incr lineno
        if {![string match -nocase "X*" $line] || [string first $device $line] < 0} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name t1 gate t3 body model
        if {$model ne $device} { error "fbb: $path line $lineno: $device is not the sixth field" }
        set p [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key value]} continue
            dict set p [string tolower $key] $value
        }
        foreach key {w l as ad ps pd} {
            if {![dict exists $p $key] || ![string is double -strict [dict get $p $key]] || [dict get $p $key] <= 0} {
                error "fbb: $path line $lineno: no positive $key (the model's default for zero areas is no zero current)"
            }
        }
        if {[string match S__* $t1] && [string match D__* $t3]} {
            set junction [list [dict get $p ad] [dict get $p pd] [dict get $p as] [dict get $p ps]]
        } elseif {[string match D__* $t1] && [string match S__* $t3]} {
            set junction [list [dict get $p as] [dict get $p ps] [dict get $p ad] [dict get $p pd]]
        } else {
            error "fbb: $path line $lineno: no source net S__* and drain net D__*"
        }
        dict lappend kinds [list [dict get $p w] [dict get $p l] {*}$junction] $name
        incr n
    }

    # Interior fingers and the two at the ends
    if {$n < 4 || [dict size $kinds] != 2} {
        error "fbb: $path holds $n fingers of [dict size $kinds] kinds, not interior and end fingers"
    }
    set keys [lsort -command {apply {{a b} {expr {[lindex $a 4] < [lindex $b 4] ? -1 : 1}}}} [dict keys $kinds]]
    lassign $keys inner outer
    if {[llength [dict get $kinds $outer]] != 2 || [lindex $inner 0] != [lindex $outer 0]
        || [lindex $inner 1] != [lindex $outer 1] || [lrange $inner 2 3] ne [lrange $outer 2 3]} {
        error "fbb: $path: the end fingers are not two that differ from the others in their drain only"
    }
    return [dict create n $n w [lindex $inner 0] l [lindex $inner 1] \
        interior [lrange $inner 2 5] end [lrange $outer 2 5]]
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

proc sizing::fbb::mv {bias} { return [expr {round($bias * 1000.0)}] }

# One deck a corner and VIN, one operating point a bias
proc sizing::fbb::deck {corner vin biases geometry} {
    variable device
    variable vout
    variable pnp_small
    variable pnp_large
    lassign $corner name process temp res cap
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    set text "fbb leakage, $name, VIN $vin V\n"
    append text [sizing::corner_header $process $temp $res $cap]
    append text "* Pass gate off at VIN, drain at VOUT. Every device has its own body and\n"
    append text "* collector source, so each current printed is that device's alone.\n"
    append text "VS s 0 $vin\nVG g 0 $vin\nVDI di 0 $vout\nVDE de 0 $vout\n"
    foreach b {bi be bs bd bl} { append text "V[string toupper $b] $b 0 $vin\n" }
    foreach c {cs cd cl} { append text "V[string toupper $c] $c 0 0\n" }
    foreach {inst drain body kind} {XI di bi interior XE de be end} {
        lassign [dict get $geometry $kind] as ps ad pd
        append text "$inst $drain g s $body $device W=$w L=$l nf=1 as=$as ad=$ad ps=$ps pd=$pd\n"
    }
    append text "* Vertical pnp: source, drain and the large size for the scaling check\n"
    append text "XPS cs bs s [dict get $pnp_small name]\n"
    append text "XPD cd bd di [dict get $pnp_small name]\n"
    append text "XPL cl bl s [dict get $pnp_large name]\n"
    append text "* gmin lowered: the default 1e-12 S across every junction adds pA that\n"
    append text "* the pnp scaling multiplies and that hides the cold corners' currents.\n"
    append text ".option gmin=1e-18\n"
    append text ".control\nset num_threads = 1\n"
    foreach bias $biases {
        set body [format %.6g [expr {$vin - $bias}]]
        set tag [mv $bias]
        foreach b {bi be bs bd bl} { append text "alter v$b dc = $body\n" }
        append text "op\n"
        set m "@m.xi.m$device"
        foreach {key expr} [list \
                ji "i(vbi)" je "i(vbe)" jsi "$m\[ibs\]" jdi "$m\[ibd\]" \
                jde "@m.xe.m$device\[ibd\]" idi "i(vdi)" \
                cs "i(vcs)" cd "i(vcd)" cl "i(vcl)" bs "i(vbs)" bd "i(vbd)"] {
            append text "let v_$key = $expr\necho \"@ $key.$tag = \$&v_$key\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Values of one run: dict bias -> dict key -> A; a missing one fails
proc sizing::fbb::parse {text deck biases} {
    set values [sizing::values $text $deck]
    set out [dict create]
    foreach bias $biases {
        foreach key {ji je jsi jdi jde idi cs cd cl bs bd} {
            dict set out $bias $key [sizing::value $values $key.[mv $bias] $deck]
        }
    }
    return $out
}

# Runs of JOBS {name corner vin biases}; dict name -> parsed values.
# A job with no output is a missing deck and fails.
proc sizing::fbb::collect {jobs outputs} {
    set out [dict create]
    foreach job $jobs {
        lassign $job name corner vin biases
        if {![dict exists $outputs $name]} { error "fbb: no output of deck $name" }
        dict set out $name [parse [dict get $outputs $name] $name.sp $biases]
    }
    return $out
}

#---------------------------------------------------------------
# Per finger
#---------------------------------------------------------------

# Collector current of an emitter of AREA and PERIM over the small pnp's
proc sizing::fbb::pnp_factor {area perim {rule ""}} {
    variable pnp_small
    variable pnp_rule
    variable js
    variable jsw
    if {$rule eq ""} { set rule $pnp_rule }
    set a0 [dict get $pnp_small area]
    set p0 [dict get $pnp_small perim]
    switch -- $rule {
        area      { return [expr {$area / $a0}] }
        perimeter { return [expr {$perim / $p0}] }
        split {
            set fa [expr {$js * $a0 / ($js * $a0 + $jsw * $p0)}]
            return [expr {$fa * $area / $a0 + (1.0 - $fa) * $perim / $p0}]
        }
        default { error "fbb: pnp rule '$rule' is not area, perimeter or split" }
    }
}

# Per-finger currents in nA from one operating point and the same run's
# point at zero bias. The pnp's currents at zero bias are its n-well to
# substrate leakage, which scales with the well and not with the emitter,
# so they are taken off before the emitter scaling.
proc sizing::fbb::finger {point zero geometry} {
    lassign [dict get $geometry interior] as ps ad_i pd_i
    lassign [dict get $geometry end] - - ad_e pd_e
    set ks  [pnp_factor $as $ps]
    set kdi [pnp_factor $ad_i $pd_i]
    set kde [pnp_factor $ad_e $pd_e]
    foreach key {cs cd bs bd} { set $key [expr {[dict get $point $key] - [dict get $zero $key]}] }
    set r [dict create \
        junction_int [expr {[dict get $point ji] * 1e9}] \
        junction_end [expr {[dict get $point je] * 1e9}] \
        pnp_int      [expr {($cs * $ks + $cd * $kdi) * 1e9}] \
        pnp_end      [expr {($cs * $ks + $cd * $kde) * 1e9}] \
        base_int     [expr {($bs * $ks + $bd * $kdi) * 1e9}] \
        base_end     [expr {($bs * $ks + $bd * $kde) * 1e9}] \
        channel_int  [expr {[dict get $point idi] * 1e9}]]
    foreach side {int end} {
        dict set r total_$side [expr {[dict get $r junction_$side] + [dict get $r pnp_$side]}]
    }
    return $r
}

# Total of N fingers: N - 2 interior and two at the ends
proc sizing::fbb::total {n total_int total_end} {
    if {![string is integer -strict $n] || $n < 2} { error "fbb: finger count '$n' is not 2 or more" }
    return [expr {($n - 2) * $total_int + 2 * $total_end}]
}

#---------------------------------------------------------------
# Worst of, pick
#---------------------------------------------------------------

# PAIRS is {label value ...}; returns {label value} of the largest value
proc sizing::fbb::worst_of {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "fbb: worst of '$pairs': not label-value pairs" }
    set best {}
    foreach {label value} $pairs {
        if {![string is double -strict $value] || $value != $value} { error "fbb: worst of: $label has no number ('$value')" }
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $label $value] }
    }
    return $best
}

# Curves of ROWS (dicts corner vin bias_mv total_int total_end base_int
# base_end), keyed "corner vin", each a sorted list of those. Every
# corner of CORNERS at every VIN of VINS must be there.
proc sizing::fbb::curves {rows corners vins} {
    set out [dict create]
    foreach row $rows {
        dict lappend out [list [dict get $row corner] [dict get $row vin]] \
            [list [dict get $row bias_mv] [dict get $row total_int] [dict get $row total_end] [dict get $row base_int] [dict get $row base_end]]
    }
    foreach c $corners {
        foreach vin $vins {
            if {![dict exists $out [list $c $vin]]} { error "fbb: no leakage at corner $c, VIN $vin" }
        }
    }
    dict for {key points} $out {
        if {[lindex $key 0] ni $corners || [lindex $key 1] ni $vins} { error "fbb: leakage at corner [lindex $key 0], VIN [lindex $key 1] is not in the list" }
        set points [lsort -integer -index 0 $points]
        set last ""
        foreach p $points {
            if {[lindex $p 0] eq $last} { error "fbb: corner $key holds bias [lindex $p 0] mV twice" }
            set last [lindex $p 0]
        }
        dict set out $key $points
    }
    return $out
}

# Worst total of N fingers at BIAS mV over CURVES. A curve without that bias
# is read at its next bias above, so the figure is never low.
proc sizing::fbb::worst_at {curves n bias} {
    set pairs {}
    dict for {key points} $curves {
        set found ""
        foreach p $points {
            if {[lindex $p 0] >= $bias} { set found $p; break }
        }
        if {$found eq ""} { error "fbb: corner $key was not run up to $bias mV" }
        lappend pairs $key [total $n [lindex $found 1] [lindex $found 2]]
    }
    return [worst_of $pairs]
}

# Largest bias whose worst total of N fingers stays under LIMIT nA:
# dict bias_mv worst_na corner vin next_mv next_na (next: the first bias
# that fails, empty when the sweep ends first)
proc sizing::fbb::pick {rows n corners vins {limit ""}} {
    variable limit_na
    if {$limit eq ""} { set limit $limit_na }
    set curves [curves $rows $corners $vins]
    set biases {}
    dict for {key points} $curves {
        foreach p $points { lappend biases [lindex $p 0] }
    }
    set result ""
    foreach bias [lsort -integer -unique $biases] {
        lassign [worst_at $curves $n $bias] key worst
        if {$worst >= $limit} {
            if {$result eq ""} { error "fbb: $n fingers leak [format %.4g $worst] nA at $bias mV ($key), over $limit nA at the least bias" }
            dict set result next_mv $bias
            dict set result next_na $worst
            return $result
        }
        set result [dict create bias_mv $bias worst_na $worst corner [lindex $key 0] vin [lindex $key 1] next_mv "" next_na ""]
    }
    return $result
}

# Bias change for tenfold leakage of N fingers on the curve KEY, mV, over
# the grid points that bracket half a decade either side of LIMIT
proc sizing::fbb::slope {rows n corners vins key {limit ""}} {
    variable limit_na
    if {$limit eq ""} { set limit $limit_na }
    set points [dict get [curves $rows $corners $vins] $key]
    set lo ""
    set hi ""
    foreach p $points {
        set t [total $n [lindex $p 1] [lindex $p 2]]
        if {$t <= $limit / sqrt(10.0)} { set lo [list [lindex $p 0] $t] }
        if {$t >= $limit * sqrt(10.0)} { set hi [list [lindex $p 0] $t]; break }
    }
    if {$lo eq "" || $hi eq ""} { error "fbb: curve $key does not span half a decade either side of $limit nA" }
    return [expr {([lindex $hi 0] - [lindex $lo 0]) / log10([lindex $hi 1] / [lindex $lo 1])}]
}

# Largest current sink on the body of N fingers that keeps every curve's
# total under LIMIT nA. A curve settles where the pnp base current of N
# fingers meets the sink. The pfet's own junction current is left out of
# that balance because it models the same p+ to n-well junction; without it
# the body settles lower and leaks more, so the figure is never low. A
# curve whose total stays under the limit to the sweep's end allows no more
# than its base current there, as the study has no points beyond. Returns dict isink_na worst_na corner vin
# low_mv low_key high_mv high_key (settled bias: grid point at or below)
proc sizing::fbb::sink {rows n corners vins {limit ""}} {
    variable limit_na
    if {$limit eq ""} { set limit $limit_na }
    set curves [curves $rows $corners $vins]
    set pairs {}
    dict for {key points} $curves {
        set allowed ""
        foreach p $points {
            lassign $p b ti te bi be
            if {[total $n $ti $te] >= $limit} break
            set allowed [total $n $bi $be]
        }
        if {$allowed eq "" || $allowed <= 0} { error "fbb: $n fingers at $key leave no sink current under $limit nA" }
        lappend pairs $key [expr {-$allowed}]
    }
    lassign [worst_of $pairs] binding isink
    set isink [expr {-$isink}]

    # Where each curve settles
    set totals {}
    set low ""
    set high ""
    dict for {key points} $curves {
        set below 0
        set above ""
        foreach p $points {
            lassign $p b ti te bi be
            if {[total $n $bi $be] <= $isink} { set below $b }
            if {[total $n $bi $be] >= $isink} { set above [total $n $ti $te]; break }
        }
        lappend totals $key $above
        if {$low eq "" || $below < [lindex $low 1]} { set low [list $key $below] }
        if {$high eq "" || $below > [lindex $high 1]} { set high [list $key $below] }
    }
    lassign [worst_of $totals] worst_key worst
    return [dict create isink_na $isink binding $binding worst_na $worst corner [lindex $worst_key 0] vin [lindex $worst_key 1] \
        low_mv [lindex $low 1] low_key [lindex $low 0] high_mv [lindex $high 1] high_key [lindex $high 0]]
}

#---------------------------------------------------------------
# CSV
#---------------------------------------------------------------

proc sizing::fbb::write_csv {path header rows note} {
    table::write $path $header $rows $note
}

# Rows of a CSV as dicts keyed by its header (table::read)
proc sizing::fbb::read_csv {path {text {corner}}} {
    return [table::read $path $text]
}

# Leakage rows of the committed table, as pick takes them
proc sizing::fbb::leakage_rows {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root sizing fbb leakage.csv] }
    set rows {}
    foreach r [read_csv $path] {
        set row [dict create corner [dict get $r corner] vin [dict get $r vin_v] bias_mv [expr {int([dict get $r bias_mv])}]]
        foreach key {total_int total_end base_int base_end} {
            if {![dict exists $r ${key}_na]} { error "fbb: $path has no column ${key}_na" }
            dict set row $key [dict get $r ${key}_na]
        }
        lappend rows $row
    }
    return $rows
}

# Largest bias in V for N fingers of the drawn finger, worst of the 15
# corners and both VIN under 100 nA, from sizing/fbb/leakage.csv
proc sizing::fbb::max_bias {n {path ""}} {
    variable vins
    set corners {}
    foreach c [sizing::corners] { lappend corners [lindex $c 0] }
    set p [pick [leakage_rows $path] $n $corners $vins]
    return [expr {[dict get $p bias_mv] / 1000.0}]
}

# Held body for N fingers: the nominal bias in V, and the least and the
# greatest the generator may give when it holds TOLERANCE mV either way
# over every corner; the greatest is max_bias
proc sizing::fbb::hold {n {tolerance 20} {path ""}} {
    if {![string is double -strict $tolerance] || $tolerance < 0} { error "fbb: tolerance '$tolerance' mV is not a positive number" }
    set high [expr {round([max_bias $n $path] * 1000)}]
    set nominal [expr {$high - $tolerance}]
    set low [expr {$nominal - $tolerance}]
    if {$low < 0} { error "fbb: a tolerance of $tolerance mV leaves no bias for $n fingers (greatest $high mV)" }
    return [dict create nominal_v [expr {$nominal / 1000.0}] low_v [expr {$low / 1000.0}] high_v [expr {$high / 1000.0}]]
}

# Bias in V at which a current sink of ISINK nA (default: the largest for
# N, as sink gives it) holds the body of N fingers at one corner and VIN:
# the grid point at or below where the base current meets the sink
proc sizing::fbb::sink_bias {n corner vin {isink ""} {path ""}} {
    variable vins
    set corners [lmap c [sizing::corners] {lindex $c 0}]
    set rows [leakage_rows $path]
    if {$isink eq ""} { set isink [dict get [sink $rows $n $corners $vins] isink_na] }
    set curves [curves $rows $corners $vins]
    if {![dict exists $curves [list $corner $vin]]} { error "fbb: no leakage at corner $corner, VIN $vin" }
    set below 0
    foreach p [dict get $curves [list $corner $vin]] {
        if {[total $n [lindex $p 3] [lindex $p 4]] > $isink} { return [expr {$below / 1000.0}] }
        set below [lindex $p 0]
    }
    error "fbb: a sink of $isink nA holds $n fingers beyond the sweep at $corner, VIN $vin"
}

#---------------------------------------------------------------
# Study
#---------------------------------------------------------------

proc sizing::fbb::grid {from to step} {
    set out {}
    set k 0
    while {1} {
        set b [expr {$from + $k * $step}]
        if {$b > $to + 1e-9} break
        lappend out [expr {[mv $b] / 1000.0}]
        incr k
    }
    return $out
}

proc sizing::fbb::job_name {corner vin pass} {
    return [string map {. p} "[lindex $corner 0]_vin$vin"]_$pass
}

# Biases between coarse points where N = 16 to 64 fingers near the limit
proc sizing::fbb::fine_biases {points} {
    variable band_na
    variable band_n
    variable fine
    lassign $band_na lo hi
    lassign $band_n nlo nhi
    set out {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ba ia ea
        lassign $b bb ib eb
        if {[total $nhi $ib $eb] < $lo || [total $nlo $ia $ea] > $hi} continue
        foreach f [grid [expr {$ba + $fine}] [expr {$bb - $fine / 2.0}] $fine] { lappend out $f }
    }
    return $out
}

proc sizing::fbb::run {workers extracted} {
    variable root
    variable vins
    variable bias_end
    variable coarse
    variable check_biases
    variable pnp_small
    variable pnp_large
    variable pnp_rule
    variable limit_na
    variable vout
    variable detail_curves
    set geometry [geometry $extracted]
    set build [file join $root build sizing fbb]
    set out_dir [file join $root sizing fbb]
    set started [clock milliseconds]
    set runs 0

    # Pass 1: coarse
    set coarse_biases [grid 0.0 $bias_end $coarse]
    foreach b $check_biases {
        if {[mv $b] ni [lmap x $coarse_biases {mv $x}]} { error "fbb: check bias $b V is not on the coarse grid" }
    }
    set jobs {}
    foreach corner [sizing::corners] {
        foreach vin $vins {
            lappend jobs [list [job_name $corner $vin coarse] $corner $vin $coarse_biases]
        }
    }
    set decks [lmap j $jobs {list [lindex $j 0] [deck [lindex $j 1] [lindex $j 2] [lindex $j 3] $geometry]}]
    set results [collect $jobs [sizing::run_all $decks [file join $build coarse] $workers]]
    incr runs [llength $jobs]
    set t1 [clock milliseconds]

    # Pass 2: fine where the totals near the limit
    set jobs2 {}
    foreach job $jobs {
        lassign $job name corner vin biases
        set points {}
        foreach b $biases {
            set f [finger [dict get $results $name $b] [dict get $results $name 0.0] $geometry]
            lappend points [list $b [dict get $f total_int] [dict get $f total_end]]
        }
        set extra [fine_biases $points]
        if {[llength $extra]} { lappend jobs2 [list [job_name $corner $vin fine] $corner $vin $extra] }
    }
    set decks [lmap j $jobs2 {list [lindex $j 0] [deck [lindex $j 1] [lindex $j 2] [lindex $j 3] $geometry]}]
    set results [dict merge $results [collect $jobs2 [sizing::run_all $decks [file join $build fine] $workers]]]
    incr runs [llength $jobs2]
    set t2 [clock milliseconds]

    # Leakage table, and every part at the worst corners
    set columns {total_int total_end base_int base_end}
    set parts {junction_int junction_end pnp_int pnp_end channel_int}
    set table {}
    set detail {}
    set points 0
    foreach corner [sizing::corners] {
        foreach vin $vins {
            set merged [dict create]
            foreach pass {coarse fine} {
                set name [job_name $corner $vin $pass]
                if {[dict exists $results $name]} { set merged [dict merge $merged [dict get $results $name]] }
            }
            foreach b [lsort -real [dict keys $merged]] {
                set f [finger [dict get $merged $b] [dict get $merged 0.0] $geometry]
                set row [list [lindex $corner 0] $vin [mv $b]]
                foreach k $columns {
                    lappend row [format %.4g [dict get $f $k]]
                }
                lappend table $row
                if {[list [lindex $corner 0] $vin] in $detail_curves} {
                    lappend detail [concat $row [lmap k $parts {format %.4g [dict get $f $k]}]]
                }
                incr points
            }
        }
    }
    set note "Generated by sizing/fbb.tcl; do not edit. Per finger of the drawn array (W [dict get $geometry w] um, L [dict get $geometry l] um), nA: interior fingers and the two at the ends; N fingers take N - 2 interior and 2 end. Gate and source at VIN, drain at $vout V, body at VIN - bias. pnp: [dict get $pnp_small name] scaled by $pnp_rule. pnp and base: the pnp's collector and base currents less their values at zero bias. Total = junction + pnp; channel (source to drain, gate off) is not counted."
    write_csv [file join $out_dir leakage.csv] \
        [list corner vin_v bias_mv {*}[lmap c $columns {string cat $c _na}]] $table $note
    write_csv [file join $out_dir detail.csv] \
        [list corner vin_v bias_mv {*}[lmap c [concat $columns $parts] {string cat $c _na}]] $detail \
        "$note Every part, at the corners named in doc/fbb_study.md."

    # Largest bias against N
    set corners [lmap c [sizing::corners] {lindex $c 0}]
    set rows [leakage_rows [file join $out_dir leakage.csv]]
    set picks {}
    set sinks {}
    foreach n {8 16 24 32 48 64 96 128 256} {
        set p [pick $rows $n $corners $vins]
        set key [list [dict get $p corner] [dict get $p vin]]
        set cross [expr {[dict get $p bias_mv] + ([dict get $p next_mv] - [dict get $p bias_mv])
            * log10($limit_na / [dict get $p worst_na]) / log10([dict get $p next_na] / [dict get $p worst_na])}]
        lappend picks [list $n [dict get $p bias_mv] [format %.4g [dict get $p worst_na]] {*}$key \
            [dict get $p next_mv] [format %.4g [dict get $p next_na]] [format %.1f $cross] \
            [format %.1f [slope $rows $n $corners $vins $key]]]
        set k [sink $rows $n $corners $vins]
        lappend sinks [list $n [format %.4g [dict get $k isink_na]] {*}[dict get $k binding] [format %.4g [dict get $k worst_na]] \
            [dict get $k corner] [dict get $k vin] [dict get $k low_mv] {*}[dict get $k low_key] [dict get $k high_mv] {*}[dict get $k high_key]]
    }
    write_csv [file join $out_dir pick.csv] {n bias_mv worst_na corner vin_v next_mv next_na cross_mv slope_mv_per_decade} $picks \
        "Generated by sizing/fbb.tcl; do not edit. Largest bias whose worst total over 15 corners and VIN 3.3 and 4.5 V stays under $limit_na nA; next: the first bias over it; cross: where the worst total meets the limit, log-linear between the two; slope at that corner near the limit."
    write_csv [file join $out_dir sink.csv] {n isink_na binding_corner binding_vin_v worst_na corner vin_v low_mv low_corner low_vin_v high_mv high_corner high_vin_v} $sinks \
        "Generated by sizing/fbb.tcl; do not edit. Largest current sink on the body (met by the pnp base current of N fingers) keeping every total under $limit_na nA; worst: the largest total it leaves; low and high: the least and greatest bias it settles at (grid point at or below)."

    # PNP scaling check at VIN 3.3 V
    set check {}
    set a0 [dict get $pnp_small area]
    set p0 [dict get $pnp_small perim]
    set a1 [dict get $pnp_large area]
    set p1 [dict get $pnp_large perim]
    lassign [dict get $geometry interior] as ps
    foreach corner [sizing::corners] {
        set name [job_name $corner 3.3 coarse]
        set zero [dict get $results $name 0.0]
        foreach b $check_biases {
            set point [dict get $results $name $b]
            set small [expr {[dict get $point cs] - [dict get $zero cs]}]
            set large [expr {[dict get $point cl] - [dict get $zero cl]}]
            set row [list [lindex $corner 0] [mv $b] [format %.5g [expr {$small * 1e9}]] [format %.5g [expr {$large * 1e9}]]]
            foreach rule {area perimeter split} {
                lappend row [format %.4f [expr {$small * [pnp_factor $a1 $p1 $rule] / $large}]]
            }

            # Area and perimeter densities that fit both sizes, on the finger
            set ratio [expr {$large / $small}]
            set per_area [expr {($ratio * $p0 - $p1) / ($a1 * $p0 - $a0 * $p1)}]
            set per_perim [expr {(1.0 - $per_area * $a0) / $p0}]
            lappend row [format %.4f $ratio] [format %.4f [expr {$per_area * $as + $per_perim * $ps}]]
            lappend check $row
        }
    }
    write_csv [file join $out_dir pnp_scaling.csv] \
        {corner veb_mv ic_w0p68_na ic_w3p40_na area_over_model perimeter_over_model split_over_model model_ratio finger_factor_fit} $check \
        "Generated by sizing/fbb.tcl; do not edit. Collector currents of the kit's two pnp_05v5 sizes less their values at zero bias (VIN 3.3 V, collector at 0 V); the W3p40 current predicted from the W0p68 one by each rule, over the W3p40 model's; the finger's factor over the W0p68 from area and perimeter densities fitted to both sizes (the count uses $pnp_rule, [format %.4f [pnp_factor $as $ps]])."

    # Zero-bias pnp currents: the model's n-well to substrate leakage
    set zeros {}
    foreach corner [sizing::corners] {
        foreach vin $vins {
            set zero [dict get $results [job_name $corner $vin coarse] 0.0]
            lappend zeros [list [lindex $corner 0] $vin [format %.4g [expr {[dict get $zero cs] * 1e9}]] [format %.4g [expr {[dict get $zero cl] * 1e9}]]]
        }
    }
    write_csv [file join $out_dir pnp_zero.csv] {corner vin_v ic_w0p68_na ic_w3p40_na} $zeros \
        "Generated by sizing/fbb.tcl; do not edit. Collector currents of the two pnp sizes at zero bias, emitter and base at VIN, collector at 0 V: the model's collector to base leakage, taken off before scaling."

    # Hand check inputs: interior finger, source junction alone
    set hand {}
    foreach cname {tt_27 tt_125 tt_m40} {
        set name [job_name [lsearch -inline -index 0 [sizing::corners] $cname] 3.3 coarse]
        foreach b {0.3 0.5} {
            set point [dict get $results $name $b]
            lappend hand [list $cname [mv $b] [format %.6g [expr {[dict get $point jsi] * 1e9}]] [format %.6g [expr {[dict get $point ji] * 1e9}]]]
        }
    }
    write_csv [file join $out_dir junction.csv] {corner bias_mv ibs_na body_na} $hand \
        "Generated by sizing/fbb.tcl; do not edit. Interior finger at VIN 3.3 V: the model's source junction current (ibs) and the whole body current, for the hand check."

    set t3 [clock milliseconds]
    plot $rows $corners [file join $build leakage.svg]
    return [dict create runs $runs points $points workers $workers coarse_ms [expr {$t1 - $started}] \
        fine_ms [expr {$t2 - $t1}] total_ms [expr {$t3 - $started}] picks $picks geometry $geometry]
}

#---------------------------------------------------------------
# Plot
#---------------------------------------------------------------

# Total of N fingers against bias at a few corners, log scale, as SVG
proc sizing::fbb::plot {rows corners path {n 32}} {
    variable vins
    variable limit_na
    set curves [curves $rows $corners $vins]
    set series [list [list "limit $limit_na nA" #d00000 "4 3" [list [list 0 $limit_na] [list 700 $limit_na]]]]
    foreach key {{ff_125 4.5} {ss_125 3.3} {fs_27 4.5} {tt_27 3.3} {fs_m40 4.5}} colour {#d62728 #ff7f0e #9467bd #2ca02c #1f77b4} {
        if {![dict exists $curves $key]} continue
        set points {}
        foreach p [dict get $curves $key] {
            set v [total $n [lindex $p 1] [lindex $p 2]]
            if {$v > 0} { lappend points [list [lindex $p 0] $v] }
        }
        lappend series [list "[lindex $key 0], VIN [lindex $key 1] V" $colour "" $points]
    }
    plot::svg $path "Body leakage of $n pass fingers" "junction and vertical PNP, worst corners" \
        "body below source (mV)" "total (nA)" $series 1
}

#---------------------------------------------------------------
# Command line
#---------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set workers $sizing::workers
    set extracted [file join $sizing::fbb::root build extracted passarray_16.spice]
    foreach {option value} $argv {
        switch -- $option {
            -workers   { set workers $value }
            -extracted { set extracted [file normalize $value] }
            default    { puts stderr "usage: tclsh sizing/fbb.tcl ?-workers N? ?-extracted NETLIST?"; exit 2 }
        }
    }
    set r [sizing::fbb::run $workers $extracted]
    puts "geometry: [dict get $r geometry]"
    foreach p [dict get $r picks] { puts "N [lindex $p 0]: [lindex $p 1] mV, worst [lindex $p 2] nA at [lindex $p 3] VIN [lindex $p 4]" }
    puts "runs [dict get $r runs], operating points [dict get $r points], workers [dict get $r workers], cores [exec nproc]"
    puts "wall: coarse [dict get $r coarse_ms] ms, fine [dict get $r fine_ms] ms, all [dict get $r total_ms] ms"
}
