#!/usr/bin/env tclsh
#---------------------------------------------------------------
# pass_width.tcl --- pass array fingers for the dropout target
#---------------------------------------------------------------
# Run from the project's root after `make layout`:
#   tclsh sizing/pass_width.tcl ?-workers K? ?-bias V?
# Writes sizing/pass_width/*.csv; runs in build/sizing/width/.
source [file join [file dirname [info script]] lib ngspice.tcl]

namespace eval passwidth {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable vin       3.3
    variable vout      3.0
    variable load      10e-3
    variable gates     {0.3 0.5}
    variable biases    {0 0.1 0.2 0.3 0.4}
    variable fingers   {}
    variable target    {0.150 0.200}
    variable headroom  0.5
    variable loop_gain 1e4
    variable cells     {passarray_16 passarray_32 passarray_64}

    # Wiring of the drawn arrays, port to port
    # Run B of doc/passarray_ron.md: rc-extracted Ron less the schematic's,
    # the same at every corner to 0.4%, in Ohm by finger count.
    variable wiring_measured {16 5.468 32 2.805 64 1.470}

    for {set n 40} {$n <= 100} {incr n 2} { lappend fingers $n }
}

#---------------------------------------------------------------
# Wiring and fingers
#---------------------------------------------------------------

# Coefficients {a b c} of R = a/N + b/N^2 + c N through the three measured
# arrays: contacts and straps fall as 1/N, the end columns add the 1/N^2
# term, and the met3 buses grow with N.
proc passwidth::wiring_fit {measured} {
    if {[llength $measured] != 6} { error "passwidth: wiring needs three {N Ohm} pairs, got '$measured'" }
    set rows {}
    foreach {n r} $measured {
        if {![string is double -strict $n] || $n <= 0 || ![string is double -strict $r] || $r <= 0} {
            error "passwidth: wiring pair '$n $r' is not a count and a resistance"
        }
        lappend rows [list [expr {1.0 / $n}] [expr {1.0 / ($n * $n)}] [expr {double($n)}] $r]
    }
    set det [det3 [lmap row $rows {lrange $row 0 2}]]
    if {abs($det) < 1e-12} { error "passwidth: wiring pairs give no fit (counts repeated?)" }
    set out {}
    foreach k {0 1 2} {
        set m [lmap row $rows {lreplace [lrange $row 0 2] $k $k [lindex $row 3]}]
        lappend out [expr {[det3 $m] / $det}]
    }
    return $out
}

proc passwidth::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc passwidth::wiring {n} {
    variable wiring_measured
    lassign [wiring_fit $wiring_measured] a b c
    return [expr {$a / $n + $b / ($n * $n) + $c * $n}]
}

# The two kinds of finger in a drawn array's schematic
# Returns {end PARAMS inner PARAMS}, PARAMS the device line's W= ... pd=.
# The two end fingers own a drain strip; the others share both strips.
proc passwidth::finger_kinds {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set kinds [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp -nocase {^X\S+\s+D\s+G\s+S\s+B\s+sky130_fd_pr__pfet_g5v0d10v5\s+(.*)$} $line -> params]} continue
        set params [string trim $params]
        if {![regexp {W=10 L=0.5 } $params]} { error "passwidth: $path line $n is no 10 um by 0.5 um finger: '$line'" }
        dict incr kinds $params
    }
    if {[dict size $kinds] != 2} { error "passwidth: $path holds [dict size $kinds] kinds of finger, not two" }
    set out [dict create]
    dict for {params count} $kinds {
        dict set out [expr {$count == 2 ? "end" : "inner"}] $params
    }
    if {![dict exists $out end] || ![dict exists $out inner]} {
        error "passwidth: $path has no pair of end fingers"
    }
    return $out
}

# Subcircuit model_N: the fingers, half the wiring on each side
# The inner fingers share every node here, so they are one kit device with
# m = N - 2. It gives the figures of N - 2 lines, which made a sweep deck
# too large for ngspice to finish.
proc passwidth::model {n kinds} {
    if {![string is integer -strict $n] || $n < 4 || $n % 2} { error "passwidth: finger count '$n' is not even and at least 4" }
    set r [format %.6g [expr {[wiring $n] / 2.0}]]
    set device sky130_fd_pr__pfet_g5v0d10v5
    return [join [list ".subckt model_$n D G S B" "RS S s1 $r" "RD d1 D $r" \
        "XE1 d1 G s1 B $device [dict get $kinds end]" \
        "XE2 d1 G s1 B $device [dict get $kinds end]" \
        "XI d1 G s1 B $device [dict get $kinds inner] m=[expr {$n - 2}]" \
        ".ends"] \n]
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

proc passwidth::tag {v} { return [string map {. p - m} [format %g $v]] }

# Circuits of one array instance: dropout at each gate and the gate loop
# Dropout: 10 mA drawn from the drain, gate held at the amplifier's low end.
# Loop: the drain held near VOUT by a high-gain source on the gate, so the
# gate reads what the array needs at VIN 3.3 V and 10 mA.
proc passwidth::circuits {subckt key ports {loop 1}} {
    variable gates
    variable load
    variable loop_gain
    set lines {}
    set shows {}
    foreach g $gates {
        set d d_${key}_[tag $g]
        lappend lines [join [list X${key}_[tag $g] $d g[tag $g] s b {*}$ports $subckt]] "I${key}_[tag $g] $d 0 $load"
        lappend shows "let drop_${key}_[tag $g] = v(s) - v($d)" \
            "echo \"@ drop_${key}_g$g = \$&drop_${key}_[tag $g]\""
    }
    if {!$loop} { return [list [join $lines \n] [join $shows \n]] }
    lappend lines [join [list X${key}_loop d_${key}_loop g_${key}_loop s b {*}$ports $subckt]] \
        "I${key}_loop d_${key}_loop 0 $load" \
        "E${key}_loop g_${key}_loop 0 d_${key}_loop out $loop_gain" \
        ".nodeset v(g_${key}_loop)=1.5 v(d_${key}_loop)=$passwidth::vout"
    lappend shows "echo \"@ gate_${key} = \$&v(g_${key}_loop)\"" \
        "let vsd_${key} = v(s) - v(d_${key}_loop)" \
        "echo \"@ vsd_${key} = \$&vsd_${key}\""
    return [list [join $lines \n] [join $shows \n]]
}

proc passwidth::deck {title corner bias body shows} {
    variable vin
    variable vout
    variable gates
    lassign $corner name process temp res cap
    set text "$title\n[sizing::corner_header $process $temp $res $cap]"
    append text "VS s 0 $vin\nVOUT out 0 $vout\n"
    append text "* Body below the source port by the bias\nVB b s [expr {-$bias}]\n"
    foreach g $gates { append text "VG[tag $g] g[tag $g] 0 $g\n" }
    append text "$body\n.control\nset num_threads = 1\nop\n$shows\n.endc\n.end\n"
    return $text
}

# Sweep deck of one corner and bias: model arrays of every finger count
proc passwidth::sweep_deck {corner bias kinds} {
    variable fingers
    set body {}
    set shows {}
    foreach n $fingers {
        lappend body [model $n $kinds]
        lassign [circuits model_$n n$n {}] b s
        lappend body $b
        lappend shows $s
    }
    set title "pass width sweep, [lindex $corner 0], body $bias V below the source"
    return [deck $title $corner $bias [join $body \n] [join $shows \n]]
}

# Check deck of one corner and bias: the extracted arrays beside their models
proc passwidth::check_deck {corner bias kinds extracted} {
    set body {}
    set shows {}
    foreach cell [dict keys $extracted] {
        set n [cell_fingers $cell]
        lappend body ".include [dict get $extracted $cell]" [model $n $kinds]
        set loop [expr {$n >= [lindex $passwidth::fingers 0]}]
        lassign [circuits $cell x$n {0} $loop] b s
        lappend body $b
        lappend shows $s
        lassign [circuits model_$n m$n {} $loop] b s
        lappend body $b
        lappend shows $s
    }
    set title "pass width check, [lindex $corner 0], body $bias V below the source"
    return [deck $title $corner $bias [join $body \n] [join $shows \n]]
}

proc passwidth::cell_fingers {cell} {
    if {![regexp {^passarray_([0-9]+)$} $cell -> n]} { error "passwidth: '$cell' is no passarray_N" }
    return [scan $n %d]
}

#---------------------------------------------------------------
# Reading and picking
#---------------------------------------------------------------

# Values of every job, by job name; a job with no output fails
proc passwidth::collect {names outputs} {
    set out [dict create]
    foreach name $names {
        if {![dict exists $outputs $name]} { error "passwidth: deck $name left no output" }
        dict set out $name [sizing::values [dict get $outputs $name] $name]
    }
    return $out
}

# Worst of VALUES, a dict corner -> number over every corner of CORNERS
# SENSE max or min. Returns {corner value}; the first of equal values wins.
proc passwidth::worst {values corners sense} {
    if {$sense ni {max min}} { error "passwidth: sense '$sense' is not max or min" }
    set best {}
    foreach c $corners {
        if {![dict exists $values $c]} { error "passwidth: no value at corner $c" }
        set v [dict get $values $c]
        if {![string is double -strict $v] || $v != $v || abs($v) > 1e30} {
            error "passwidth: value '$v' at corner $c is not a number"
        }
        if {![llength $best]
                || ($sense eq "max" && $v > [lindex $best 1])
                || ($sense eq "min" && $v < [lindex $best 1])} {
            set best [list $c $v]
        }
    }
    foreach c [dict keys $values] {
        if {$c ni $corners} { error "passwidth: value at corner $c, which is not in the list" }
    }
    return $best
}

# Smallest even count whose worst dropout is at most the target's top
# TABLE is a dict N -> worst dropout (V). Fails when no count meets the
# target, or when the one that does lands under its bottom.
proc passwidth::pick {table lower upper} {
    set counts [lsort -integer [dict keys $table]]
    foreach n $counts {
        if {![string is integer -strict $n] || $n < 2 || $n % 2} { error "passwidth: finger count '$n' is not even" }
    }
    foreach n $counts {
        set d [dict get $table $n]
        if {![string is double -strict $d] || $d != $d} { error "passwidth: dropout '$d' at N = $n is not a number" }
        if {$d <= $upper} {
            if {$d < $lower} {
                error "passwidth: N = $n gives [format %.1f [expr {$d * 1e3}]] mV, under [format %g [expr {$lower * 1e3}]] mV, and N = [expr {$n - 2}] was not run or fails"
            }
            return $n
        }
    }
    error "passwidth: no count from [lindex $counts 0] to [lindex $counts end] meets [format %g [expr {$upper * 1e3}]] mV"
}

# Fingers, not rounded to an even count, where the worst dropout crosses
# UPPER: linear in 1/N between the two counts around it
proc passwidth::crossing {table upper} {
    set counts [lsort -integer [dict keys $table]]
    foreach a [lrange $counts 0 end-1] b [lrange $counts 1 end] {
        set da [dict get $table $a]
        set db [dict get $table $b]
        if {$da > $upper && $db <= $upper} {
            set x [expr {1.0 / $a + (1.0 / $b - 1.0 / $a) * ($da - $upper) / ($da - $db)}]
            return [expr {1.0 / $x}]
        }
    }
    error "passwidth: the dropout does not cross [format %g [expr {$upper * 1e3}]] mV between N = [lindex $counts 0] and [lindex $counts end]"
}

# KEY of every corner's deck of KIND (sweep or check) at BIAS
proc passwidth::by_corner {values kind bias key names} {
    set out [dict create]
    foreach c $names {
        set deck ${kind}_${c}_b[tag $bias]
        if {![dict exists $values $deck]} { error "passwidth: no deck $deck" }
        dict set out $c [sizing::value [dict get $values $deck] $key $deck]
    }
    return $out
}

#---------------------------------------------------------------
# Main
#---------------------------------------------------------------

proc passwidth::csv {path header rows note} {
    set fh [open $path w]
    puts $fh "# Generated by sizing/pass_width.tcl; do not edit. $note"
    puts $fh [join $header ,]
    foreach row $rows { puts $fh [join $row ,] }
    close $fh
}

proc passwidth::main {argv} {
    variable root
    variable gates
    variable biases
    variable fingers
    variable target
    variable headroom
    variable cells
    variable vin
    variable vout

    set workers $sizing::workers
    foreach {opt value} $argv {
        switch -- $opt {
            -workers { set workers $value }
            -cells   { set cells $value }
            -bias    {
                if {![string is double -strict $value] || $value < 0 || $value > 0.6} {
                    error "passwidth: -bias '$value' is not a body bias from 0 to 0.6 V"
                }
                lappend biases $value
            }
            default  { error "usage: tclsh sizing/pass_width.tcl ?-workers K? ?-cells {passarray_16 ...}? ?-bias V?" }
        }
    }
    set biases [lsort -real -unique $biases]

    # The chosen size is checked beside the library's
    set sizes [file join $root sizing sizes.tcl]
    if {[file exists $sizes]} {
        uplevel #0 [list source $sizes]
        if {"passarray_$::sizes::pass_fingers" ni $cells} { lappend cells passarray_$::sizes::pass_fingers }
    }
    lassign $target lower upper
    set corners [sizing::corners]
    set names [lmap c $corners {lindex $c 0}]
    set kinds [finger_kinds [file join $root cells passarray_16.spice]]
    regexp {W=(\S+) L=(\S+)} [dict get $kinds inner] -> finger_w finger_l
    set load_ma [format %g [expr {$passwidth::load * 1e3}]]
    set work [file join $root build sizing width]

    # Extracted arrays, wiring rc, as signoff characterises them
    set extdir [file join $work extracted]
    file delete -force $extdir
    exec signoff extract [file join $root signoff library.toml] {*}$cells --to $extdir 2>@1
    set extracted [dict create]
    foreach cell $cells {
        set path [file join $extdir $cell.spice]
        if {![file readable $path]} { error "passwidth: signoff wrote no $path" }
        dict set extracted $cell $path
    }

    # Jobs
    # run_all deals jobs round robin, and a check deck takes about three
    # sweep decks' time: listing each kind together gives every worker a
    # like share of both.
    set jobs {}
    foreach kind {check sweep} {
        foreach c $corners {
            foreach bias $biases {
                set deck [expr {$kind eq "check" ? [check_deck $c $bias $kinds $extracted] : [sweep_deck $c $bias $kinds]}]
                lappend jobs [list ${kind}_[lindex $c 0]_b[tag $bias] $deck]
            }
        }
    }
    set start [clock milliseconds]
    set outputs [sizing::run_all $jobs [file join $work runs] $workers]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set values [collect [lmap j $jobs {lindex $j 0}] $outputs]

    # Dropout and gate by finger count
    set drop_rows {}
    set gate_rows {}
    set worst_drop [dict create]
    set worst_gate [dict create]
    foreach bias $biases {
        foreach n $fingers {
            foreach g $gates {
                lassign [worst [by_corner $values sweep $bias drop_n${n}_g$g $names] $names max] corner d
                dict set worst_drop $g $bias $n $d
                lappend drop_rows [list $n $g $bias $corner [format %.2f [expr {$d * 1e3}]]]
            }
            lassign [worst [by_corner $values sweep $bias gate_n$n $names] $names min] corner vg
            lassign [worst [by_corner $values sweep $bias vsd_n$n $names] $names min] - vsd
            dict set worst_gate $bias $n [list $corner $vg]
            lappend gate_rows [list $n $bias $corner [format %.4f $vg] [format %.2f [expr {$vsd * 1e3}]]]
        }
    }

    # Choice at each gate and bias
    set choice_rows {}
    foreach g $gates {
        set tied [pick [dict get $worst_drop $g 0] $lower $upper]
        set tied_x [crossing [dict get $worst_drop $g 0] $upper]
        foreach bias $biases {
            set table [dict get $worst_drop $g $bias]
            set n [pick $table $lower $upper]
            set x [crossing $table $upper]
            lassign [dict get $worst_gate $bias $n] gcorner vg
            lappend choice_rows [list $g $bias $n $finger_w $finger_l [expr {$n * $finger_w}] \
                [format %.2f [expr {[dict get $table $n] * 1e3}]] \
                [format %.2f [expr {100.0 * ($tied - $n) / $tied}]] \
                [format %.2f [expr {$x * $finger_w}]] [format %.2f [expr {100.0 * ($tied_x - $x) / $tied_x}]] \
                $gcorner [format %.4f $vg] [format %.4f [expr {$vg - $g}]] \
                [expr {$vg - $g >= $headroom ? "pass" : "fail"}]]
        }
    }

    # Drawn arrays against their models
    set check_rows {}
    foreach bias $biases {
        foreach cell $cells {
            set n [cell_fingers $cell]
            foreach c $names {
                set deck check_${c}_b[tag $bias]
                set v [dict get $values $deck]
                set row [list $cell $c $bias]
                foreach g $gates {
                    set dx [sizing::value $v drop_x${n}_g$g $deck]
                    set dm [sizing::value $v drop_m${n}_g$g $deck]
                    lappend row [format %.2f [expr {$dx * 1e3}]] [format %.2f [expr {$dm * 1e3}]]
                }
                if {$n >= [lindex $fingers 0]} {
                    lappend row [format %.4f [sizing::value $v gate_x$n $deck]] \
                        [format %.4f [sizing::value $v gate_m$n $deck]]
                } else {
                    lappend row - -
                }
                lappend check_rows $row
            }
        }
    }

    # Outputs
    set outdir [file join $root sizing pass_width]
    file mkdir $outdir
    set at "VIN $vin V, $load_ma mA, body bias_v below the source"
    csv [file join $outdir dropout.csv] {fingers gate_v bias_v worst_corner dropout_mv} $drop_rows \
        "Worst dropout of the 15 corners, $at, model arrays with the drawn wiring."
    csv [file join $outdir gate.csv] {fingers bias_v worst_corner gate_v vsd_mv} $gate_rows \
        "Least gate voltage of the 15 corners that holds VOUT $vout V, $at (vsd_mv: least VIN - VOUT held)."
    csv [file join $outdir choice.csv] {gate_v bias_v fingers finger_w_um finger_l_um width_um dropout_mv saved_pct \
        width_at_target_um saved_at_target_pct gate_corner gate_needed_v gate_range_v r3} $choice_rows \
        "Least even count at most [format %g [expr {$upper * 1e3}]] mV at the worst corner, $at; saved against the body at the source; r3: gate range at least $headroom V."
    set gate_cols [join [lmap g $gates {list drop_ext_g$g drop_model_g$g}]]
    csv [file join $outdir check.csv] [list cell corner bias_v {*}$gate_cols gate_ext_v gate_model_v] $check_rows \
        "Drawn arrays as signoff extracts them (rc) beside their models, $at; dropout mV at each gate, gate V for VOUT $vout V."

    # Summary
    puts [format "%-7s %-7s %-8s %-9s %-10s %-8s %-11s %-10s %-6s" gate_v bias_v fingers width_um dropout_mv saved_% \
        saved_at_t_% gate_rng_v R3]
    foreach row $choice_rows {
        lassign $row g bias n - - w d s - sx - - rng r3
        puts [format "%-7s %-7s %-8s %-9s %-10s %-8s %-11s %-10s %-6s" $g $bias $n $w $d $s $sx $rng $r3]
    }
    puts "paper: 33.9% of pass-device area saved"
    puts "[llength $jobs] ngspice runs on $workers workers in $wall s wall (nproc [exec nproc], load [lindex [exec cat /proc/loadavg] 0])"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    passwidth::main $::argv
}
