#!/usr/bin/env tclsh
#---------------------------------------------------------------
# gmid.tcl --- gm/Id tables and plots, 5 V devices
#---------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspice.tcl]
source [file join $here lib plot.tcl]

namespace eval gmid {
    variable root    [file dirname $::here]
    variable tables  [file join $::here gmid]
    variable runs    [file join [file dirname $::here] build sizing gmid]
    variable width   10
    variable lengths {0.5 1 2 4}
    variable vgs_max 3.3
    variable vgs_step 0.025
    variable targets {10 15}
    variable floor   1e-9
    variable bounding {ss_125 ff_m40}
    variable slack   0.02
    variable checked {peak 10}

    # Device, model and VDS
    variable devices {
        nfet    {sky130_fd_pr__nfet_g5v0d10v5    1.5}
        pfet    {sky130_fd_pr__pfet_g5v0d10v5   -1.5}
    }
    variable quantities {id gm gds cgg cgso cgdo cgbo vth vdsat}
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

proc gmid::model {device} {
    variable devices
    if {![dict exists $devices $device]} { error "gmid: device '$device' is not nfet or pfet" }
    return [lindex [dict get $devices $device] 0]
}

proc gmid::vds {device} {
    variable devices
    return [lindex [dict get $devices $device] 1]
}

proc gmid::job_name {device l corner} {
    return "${device}_l[string map {. p} $l]_$corner"
}

# The pfet is swept with its source at 0 V and gate and drain below it
proc gmid::deck {device l corner} {
    variable width
    variable vgs_max
    variable vgs_step
    variable quantities
    set model [model $device]
    set sign [expr {[vds $device] < 0 ? -1 : 1}]
    set probe "@m.xm1.m$model"
    set out "* gm/Id sweep, $model, W $width um, L $l um, $corner\n"
    append out [sizing::corner $corner]
    append out "XM1 d g 0 0 $model w=$width l=$l nf=1\n"
    append out "Vd d 0 [vds $device]\n"
    append out "Vg g 0 0\n"
    append out ".control\n"
    append out "set num_threads = 1\n"
    append out "save v(g) [join [lmap q $quantities {format {%s[%s]} $probe $q}] { }]\n"
    append out "dc Vg 0 [expr {$sign * $vgs_max}] [expr {$sign * $vgs_step}]\n"
    append out "let n = length(v(g))\n"
    append out "echo \"@ n = \$&n\"\n"
    append out "let vgs = v(g)\n"
    foreach q $quantities { append out "let $q = $probe\[$q\]\n" }
    append out "let i = 0\n"
    append out "while i < n\n"
    foreach q [linsert $quantities 0 vgs] {
        append out "  let x = $q\[i\]\n"
        append out "  echo \"@ $q.\$&i = \$&x\"\n"
    }
    append out "  let i = i + 1\n"
    append out "end\n"
    append out ".endc\n"
    append out ".end\n"
    return $out
}

#---------------------------------------------------------------
# Points
#---------------------------------------------------------------

# Rows of one run: dicts of vgs id gm_id id_w gm_gds ft vth vdsat gm gds cgg
# Magnitudes throughout, so the pfet's rows read like the nfet's.
# ngspice's cgg is the intrinsic part only; ft takes the overlaps as well.
proc gmid::rows {text deck} {
    variable width
    variable quantities
    variable vgs_max
    variable vgs_step
    set values [sizing::values $text $deck]
    set n [sizing::value $values n $deck]
    set want [expr {int(round($vgs_max / $vgs_step)) + 1}]
    if {$n != $want} { error "gmid: $deck swept $n points, not $want" }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set p [dict create]
        foreach q [linsert $quantities 0 vgs] {
            dict set p $q [expr {abs([sizing::value $values $q.$i $deck])}]
        }
        dict with p {
            if {$id <= 0 || $gds <= 0} { error "gmid: $deck point $i has id $id, gds $gds" }
            set ctotal [expr {$cgg + $cgso + $cgdo + $cgbo}]
            lappend out [dict create vgs $vgs id $id gm_id [expr {$gm / $id}] \
                id_w [expr {$id / $width}] gm_gds [expr {$gm / $gds}] \
                ft [expr {$gm / (2 * acos(-1) * $ctotal)}] vth $vth vdsat $vdsat \
                gm $gm gds $gds cgg $ctotal]
        }
    }
    return $out
}

# Index of the gm/Id peak among points of id/W at least FLOOR
# Below about 1 nA/um the long devices' gm/Id rises again towards vgs = 0, a
# bias no circuit here uses; the peak and every crossing are taken above it.
proc gmid::peak_index {rows} {
    variable floor
    set peak -1
    set k 0
    foreach r $rows {
        if {[dict get $r id_w] >= $floor
            && ($peak < 0 || [dict get $r gm_id] > [dict get [lindex $rows $peak] gm_id])} {
            set peak $k
        }
        incr k
    }
    if {$peak < 0} { error "gmid: no point reaches id/W $floor A/um" }
    return $peak
}

proc gmid::peak {rows} {
    return [dict get [lindex $rows [peak_index $rows]] gm_id]
}

# Figures at gm/Id = TARGET on the strong side of the peak, {} if the peak is lower
# id/W and ft are interpolated in log, the rest linearly.
proc gmid::at {rows target deck} {
    set peak [peak_index $rows]
    if {[dict get [lindex $rows $peak] gm_id] < $target} { return {} }
    for {set i $peak} {$i < [llength $rows] - 1} {incr i} {
        set a [lindex $rows $i]
        set b [lindex $rows $i+1]
        set ga [dict get $a gm_id]
        set gb [dict get $b gm_id]
        if {$ga >= $target && $gb < $target} {
            set f [expr {($ga - $target) / ($ga - $gb)}]
            set out [dict create]
            foreach q {vgs gm_gds vth vdsat} {
                dict set out $q [expr {[dict get $a $q] + $f * ([dict get $b $q] - [dict get $a $q])}]
            }
            foreach q {id_w ft} {
                dict set out $q [expr {exp(log([dict get $a $q]) + $f * (log([dict get $b $q]) - log([dict get $a $q])))}]
            }
            return $out
        }
    }
    error "gmid: $deck never crosses gm/Id $target on the strong side of its peak"
}

#---------------------------------------------------------------
# Tables
#---------------------------------------------------------------

proc gmid::header {device corner} {
    variable width
    lassign [lsearch -inline -index 0 [sizing::corners] $corner] name process temp
    set vds [expr {abs([vds $device])}]
    set sign [expr {$device eq "pfet" ? "magnitudes, body at source" : "body at source"}]
    return "# generated by sizing/gmid.tcl (make gmid) from ngspice operating points: [model $device], corner $corner ($process, $temp C), W $width um, nf 1, |VDS| $vds V, $sign"
}

proc gmid::write_table {path device corner runs} {
    variable lengths
    set fh [open $path w]
    puts $fh [header $device $corner]
    puts $fh "l_um,vgs_V,id_A,gm_id_per_V,id_w_A_per_um,gm_gds,ft_Hz,vth_V,vdsat_V,cgg_F"
    foreach l $lengths {
        foreach r [dict get $runs [job_name $device $l $corner]] {
            set line [list $l]
            foreach q {vgs id gm_id id_w gm_gds ft vth vdsat cgg} {
                lappend line [format %.5g [dict get $r $q]]
            }
            puts $fh [join $line ,]
        }
    }
    close $fh
}

# One row a device, length and corner: the figures every size starts from
proc gmid::write_corners {path runs} {
    variable devices
    variable lengths
    set fh [open $path w]
    puts $fh "# generated by sizing/gmid.tcl (make gmid) from ngspice operating points: figures at gm/Id 10 and 15 per V, every device, length and corner, W 10 um, nf 1, |VDS| 1.5 V, magnitudes; empty where gm/Id stays under the target at id/W of 1 nA/um and above"
    puts $fh "device,l_um,corner,gm_id_max_per_V,id_w_at_10_A_per_um,id_w_at_15_A_per_um,vgs_at_10_V,vgs_at_15_V,vth_at_10_V,gm_gds_at_10,ft_at_10_Hz"
    foreach device [dict keys $devices] {
        foreach l $lengths {
            foreach c [sizing::corners] {
                set corner [lindex $c 0]
                set job [job_name $device $l $corner]
                set rows [dict get $runs $job]
                set a [at $rows 10 $job]
                set b [at $rows 15 $job]
                set line [list $device $l $corner [format %.5g [peak $rows]]]
                foreach {p q} {a id_w b id_w a vgs b vgs a vth a gm_gds a ft} {
                    if {[llength [set $p]]} {
                        lappend line [format %.5g [dict get [set $p] $q]]
                    } else {
                        lappend line ""
                    }
                }
                puts $fh [join $line ,]
            }
        }
    }
    close $fh
}

# Each figure's 15-corner extremes against the bounding tables' values
# A bounding corner may miss an extreme by SLACK, relative; past that it is an
# error. At gm/Id 15 the hot corners sit near their peak, where id/W falls
# steeply and the order of the corners means little, so that figure is only
# printed.
proc gmid::bounds {runs device} {
    variable lengths
    variable targets
    variable bounding
    variable slack
    variable checked
    lassign $bounding low_corner high_corner
    foreach l $lengths {
        foreach figure [concat peak $targets] {
            set all {}
            set short {}
            foreach c [sizing::corners] {
                set corner [lindex $c 0]
                set job [job_name $device $l $corner]
                set rows [dict get $runs $job]
                if {$figure eq "peak"} {
                    dict set all $corner [peak $rows]
                } elseif {[llength [set a [at $rows $figure $job]]]} {
                    dict set all $corner [dict get $a id_w]
                } else {
                    lappend short $corner
                }
            }
            set sorted [lsort -real -stride 2 -index 1 $all]
            lassign [lrange $sorted 0 1] low low_value
            lassign [lrange $sorted end-1 end] high high_value
            puts [format "%-5s L %-4s %-5s low %-7s %-11.5g high %-7s %-11.5g %s" $device $l $figure \
                $low $low_value $high $high_value [expr {[llength $short] ? "under $figure at [join $short { }]" : ""}]]
            if {$figure in $checked} {
                foreach {corner want} [list $low_corner $low_value $high_corner $high_value] {
                    set got [dict get $all $corner]
                    if {abs($got / $want - 1) > $slack} {
                        error "gmid: $device L $l $figure: $corner gives [format %.5g $got], the extreme is [format %.5g $want] at [expr {$want == $low_value ? $low : $high}]"
                    }
                }
            }
        }
    }
}

proc gmid::tables {outdir workers} {
    variable devices
    variable lengths
    set jobs {}
    foreach device [dict keys $devices] {
        foreach l $lengths {
            foreach c [sizing::corners] {
                set corner [lindex $c 0]
                lappend jobs [list [job_name $device $l $corner] [deck $device $l $corner]]
            }
        }
    }

    set start [clock milliseconds]
    set texts [sizing::run_all $jobs $gmid::runs $workers]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    set runs [dict create]
    dict for {job text} $texts {
        dict set runs $job [rows $text "$job.sp under $gmid::runs"]
    }

    # Tables at tt 27 C and at the bounding corners
    file mkdir $outdir
    foreach old [glob -nocomplain -directory $outdir *.csv] { file delete $old }
    write_corners [file join $outdir corners.csv] $runs
    foreach device [dict keys $devices] {
        bounds $runs $device
        foreach corner [concat tt_27 $gmid::bounding] {
            write_table [file join $outdir ${device}_$corner.csv] $device $corner $runs
        }
    }
    puts "runs [llength $jobs], workers $workers, wall [format %.1f $wall] s"
}

# The committed tables against a fresh run in OUTDIR, line by line
proc gmid::check {outdir workers} {
    variable tables
    tables $outdir $workers
    set names [lsort [lmap f [glob -nocomplain -directory $tables *.csv] {file tail $f}]]
    set fresh [lsort [lmap f [glob -nocomplain -directory $outdir *.csv] {file tail $f}]]
    if {$names ne $fresh} { error "gmid: committed tables {$names}, a fresh run writes {$fresh}" }
    foreach name $names {
        set old [split [sizing::slurp [file join $tables $name]] \n]
        set new [split [sizing::slurp [file join $outdir $name]] \n]
        foreach a $old b $new {
            incr n($name)
            if {$a ne $b} { error "gmid: sizing/gmid/$name line $n($name) is stale: '$a', a fresh run gives '$b' (make gmid)" }
        }
    }
    puts "gmid: [llength $names] committed tables match a fresh run"
}

#---------------------------------------------------------------
# Plots
#---------------------------------------------------------------

proc gmid::read_table {path} {
    set fh [open $path r]
    set first [gets $fh]
    set names [split [gets $fh] ,]
    set rows {}
    while {[gets $fh line] >= 0} {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} { error "gmid: $path: unparsed line '$line'" }
        set r [dict create]
        foreach n $names v $fields {
            if {![string is double -strict $v]} { error "gmid: $path: '$v' in column $n is not a number" }
            dict set r $n $v
        }
        lappend rows $r
    }
    close $fh
    return [list $first $rows]
}

# Curves of gm/Id against vgs, and of id/W, gm/gds and ft against gm/Id
proc gmid::plots {outdir} {
    variable tables
    variable lengths
    variable devices
    file mkdir $outdir
    set made {}
    foreach device [dict keys $devices] {
        set files [lsort [glob -nocomplain -directory $tables ${device}_*.csv]]
        if {![llength $files]} { error "gmid: no $device tables in $tables (make gmid)" }
        set typical [file join $tables ${device}_tt_27.csv]
        if {$typical ni $files} { error "gmid: no table $typical" }
        set files [concat [list $typical] [lsearch -all -inline -not -exact $files $typical]]

        foreach {tag x y ylabel log} {
            gmid_vgs vgs_V         gm_id_per_V   "gm/Id (1/V)"        0
            idw      gm_id_per_V   id_w_A_per_um "id/W (A/um)"        1
            gain     gm_id_per_V   gm_gds        "gm/gds"             1
            ft       gm_id_per_V   ft_Hz         "ft (Hz)"            1
        } {
            set series {}
            foreach f $files {
                set corner [string range [file rootname [file tail $f]] [string length $device]+1 end]
                set dash [expr {$corner eq "tt_27" ? "" : [lindex {"6,3" "2,2" "8,3,2,3" "1,3"} [expr {([lsearch $files $f] - 1) % 4}]]}]
                lassign [read_table $f] first rows
                foreach l $lengths {
                    set points {}
                    foreach r $rows {
                        if {[dict get $r l_um] != $l} continue
                        if {$x eq "gm_id_per_V" && [dict get $r vgs_V] < [peak_vgs $rows $l]} continue
                        if {$log && [dict get $r $y] <= 0} continue
                        lappend points [list [dict get $r $x] [dict get $r $y]]
                    }
                    lappend series [list "L $l um, $corner" [color $l] $dash $points]
                }
            }
            set xlabel [expr {$x eq "vgs_V" ? "|vgs| (V)" : "gm/Id (1/V)"}]
            set path [file join $outdir ${device}_$tag.svg]
            plot::svg $path "[model $device]: $ylabel" \
                "tables sizing/gmid/${device}_*.csv (make gmid), |VDS| 1.5 V, W 10 um" \
                $xlabel $ylabel $series $log
            lappend made $path
        }
    }
    puts "plots: [join $made { }]"
}

# One colour a length, in the order of the length list
proc gmid::color {l} {
    variable lengths
    set palette {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b}
    set k [lsearch -exact -real $lengths $l]
    if {$k < 0} { error "gmid: length $l is not in the length list {$lengths}" }
    if {$k >= [llength $palette]} { error "gmid: no plot colour for length $l, the palette holds [llength $palette]" }
    return [lindex $palette $k]
}

# The vgs of the gm/Id peak at length L: curves against gm/Id start there
proc gmid::peak_vgs {rows l} {
    variable floor
    set best {}
    foreach r $rows {
        if {[dict get $r l_um] != $l || [dict get $r id_w_A_per_um] < $floor} continue
        if {$best eq "" || [dict get $r gm_id_per_V] > [dict get $best gm_id_per_V]} { set best $r }
    }
    return [dict get $best vgs_V]
}

#---------------------------------------------------------------
# Command line
#---------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh sizing/gmid.tcl tables|check ?OUTDIR? ?-workers N? | plots ?OUTDIR?"
    set args $argv
    set workers $sizing::workers
    if {[set k [lsearch $args -workers]] >= 0} {
        set workers [lindex $args $k+1]
        set args [lreplace $args $k $k+1]
    }
    lassign $args what outdir
    if {[catch {
        switch -- $what {
            tables  { gmid::tables [expr {$outdir eq "" ? $gmid::tables : $outdir}] $workers }
            check   { gmid::check [expr {$outdir eq "" ? [file join $gmid::root build sizing gmid_check] : $outdir}] $workers }
            plots   { gmid::plots [expr {$outdir eq "" ? [file join $gmid::root build plots] : $outdir}] }
            default { error $usage }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
