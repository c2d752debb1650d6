#!/usr/bin/env tclsh
#---------------------------------------------------------------
# make_sizes.tcl --- writes sizing/sizes.tcl from the studies
#---------------------------------------------------------------
# Run from the project's root after sizing/pass_width.tcl:
#   tclsh sizing/make_sizes.tcl ?-bias V? ?-choice CSV? ?-comp CSV? ?-detect CSV? ?-out FILE?
# The pass array is sized at the least bias its body generator will hold.
# Without -bias that is the provisional 0.2 V, marked so in the output.

namespace eval makesizes {
    variable root        [file normalize [file join [file dirname [info script]] ..]]
    variable gate        0.5
    variable provisional 0.2

    # Kit card of res_xhigh_po at the typical corner
    variable sheet_ohm   2000.0
    variable leff_cut_um 0.0592
    variable weff_cut_um 0.056
    variable vref        1.2
    variable vout        3.0
    variable grid_um     0.005

    # Targets the derived sizes are computed from
    variable targets {
        unit_current_ua    0.5
        bias_current_ua    1.0
        div_current_ua     1.5
        amp_margin_v       0.15
        fbb_hold_v         0.255
    }

    # Chosen sizes: name, value, where it comes from
    variable design {
        unit_w_um          4     "mirror unit W, nmos_unit and pmos_unit"
        unit_l_um          4     "mirror unit L"
        res_w_um           0.69  "xres_segment width of the bias resistors"
        bias_r_segments    4     "segments of RB"
        bias_tail_segments 2     "segments of the bias amplifier's tail resistor"
        bias_cas_segments  1     "segments of RX, the pair's cascode gate above VREF"
        bias_amp_n         1     "bias amplifier pair and mirror, fingers a side"
        amp_pair_w_um      4     "error amplifier pair finger W"
        amp_pair_l_um      4     "error amplifier pair finger L"
        amp_pair_n         8     "error amplifier pair, fingers a side"
        amp_tail_n         16    "error amplifier tail, unit fingers"
        amp_ncas_w_um      4     "error amplifier NMOS cascode finger W"
        amp_ncas_l_um      2     "error amplifier NMOS cascode finger L"
        amp_ncas_n         8     "error amplifier NMOS cascode, fingers a side"
        amp_load_w_um      4     "error amplifier mirror finger W"
        amp_load_l_um      4     "error amplifier mirror finger L"
        amp_load_n         32    "error amplifier mirror, fingers a side"
        amp_cas_w_um       4     "error amplifier PMOS cascode finger W"
        amp_cas_l_um       4     "error amplifier PMOS cascode finger L"
        amp_cas_n          16    "error amplifier PMOS cascode, fingers a side"
        det_w_um           4     "detector pair finger W"
        det_l_um           4     "detector pair finger L"
        det_wide_n         8     "detector pair, wide side"
        det_narrow_n       5     "detector pair, narrow side"
        det_tail_n         2     "detector tail, unit fingers"
        det_load_n         4     "detector replica mirror, unit fingers a side"
        det_inv_w_um       0.5   "detector second stage NMOS W, weak against leakage"
        det_inv_l_um       8     "detector second stage NMOS L"
        det_pull_w_um      4     "detector second stage PMOS W"
        det_pull_l_um      1     "detector second stage PMOS L"
        det_release_n      2     "detector release current, unit fingers"
        fbb_sink_n         2     "body-bias sink, unit fingers"
        div_w_um           2.85  "divider segment width"
        div_seg_per_unit   3     "divider segments a unit"
        div_top_units      3     "divider units above VFB"
        div_bottom_units   2     "divider units below VFB"
        cap_w_um           20    "mim plate W"
        cap_l_um           20    "mim plate L"
        miller_plates      3     "Miller capacitor plates"
        ff_plates          2     "feed-forward capacitor plates"
        kick_w_um          15    "kick plate W"
        kick_l_um          15    "kick plate L"
        kick_plates        1     "detector kick capacitor plates, each detector"
    }
}

# Rows of a generated CSV as dicts; a short or long row fails
proc makesizes::read_csv {path} {
    if {![file readable $path]} { error "make_sizes: no file $path (run tclsh sizing/pass_width.tcl)" }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set header {}
    set rows {}
    set n 0
    foreach line $lines {
        incr n
        if {[string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {![llength $header]} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} { error "make_sizes: $path line $n has [llength $fields] fields, not [llength $header]" }
        set row [dict create]
        foreach k $header v $fields { dict set row $k $v }
        lappend rows $row
    }
    return $rows
}

# The choice row at GATE and BIAS
proc makesizes::choice {rows gate bias} {
    foreach r $rows {
        if {[dict get $r gate_v] == $gate && [dict get $r bias_v] == $bias} { return $r }
    }
    error "make_sizes: choice.csv has no row at gate $gate V and bias $bias V (run tclsh sizing/pass_width.tcl -bias $bias)"
}

#---------------------------------------------------------------
# Resistors
#---------------------------------------------------------------

# Drawn length of a res_xhigh_po segment of W for OHMS at the typical
# sheet resistance, on the grid; heads and voltage terms left out
proc makesizes::segment_l {ohms w} {
    variable sheet_ohm
    variable leff_cut_um
    variable weff_cut_um
    variable grid_um
    if {![string is double -strict $ohms] || $ohms <= 0} { error "make_sizes: resistance '$ohms' is not positive" }
    if {![string is double -strict $w] || $w < 0.69} { error "make_sizes: width '$w' is under 0.69 um, where the card adds a crowding term" }
    set l [expr {$ohms * ($w - $weff_cut_um) / $sheet_ohm + $leff_cut_um}]
    return [format %.3f [expr {round($l / $grid_um) * $grid_um}]]
}

# Every size of the design, the derived ones computed
proc makesizes::sizes {} {
    variable design
    variable targets
    variable vref
    variable vout
    set out [dict create]
    foreach {name value note} $design { dict set out $name $value }
    dict with targets {}
    set unit [expr {$unit_current_ua * 1e-6}]
    set ib [expr {$bias_current_ua * 1e-6}]

    set rb [expr {$vref / $ib}]
    dict set out res_seg_l_um [segment_l [expr {$rb / [dict get $out bias_r_segments]}] [dict get $out res_w_um]]
    set master [expr {$bias_current_ua / $unit_current_ua}]
    if {abs($master - round($master)) > 1e-9} { error "make_sizes: bias current $bias_current_ua uA is no whole number of $unit_current_ua uA units" }
    dict set out bias_master_n [expr {int(round($master))}]
    dict set out amp_rc_l_um [segment_l [expr {$amp_margin_v / $unit}] [dict get $out res_w_um]]
    dict set out fbb_rf_l_um [segment_l [expr {$fbb_hold_v / ([dict get $out fbb_sink_n] * $unit)}] [dict get $out res_w_um]]
    set segments [expr {[dict get $out div_seg_per_unit] * ([dict get $out div_top_units] + [dict get $out div_bottom_units])}]
    dict set out div_seg_l_um [segment_l [expr {$vout / ($div_current_ua * 1e-6) / $segments}] [dict get $out div_w_um]]
    return $out
}

# SIZES with COLUMNS taken from a study's one-row choice file; the
# second element is 1 when the file does not exist yet
proc makesizes::choice_file {sizes path columns} {
    if {![file exists $path]} { return [list $sizes 1] }
    set rows [read_csv $path]
    if {[llength $rows] != 1} { error "make_sizes: $path holds [llength $rows] rows, not one choice" }
    set row [lindex $rows 0]
    foreach k $columns {
        if {![dict exists $row $k]} { error "make_sizes: $path has no column $k" }
        set v [dict get $row $k]
        if {![string is double -strict $v] || $v <= 0} { error "make_sizes: $path: $k = '$v' is not positive" }
        dict set sizes $k $v
    }
    return [list $sizes 0]
}

proc makesizes::main {argv} {
    variable root
    variable gate
    variable provisional
    variable design
    set bias $provisional
    set given 0
    set table [file join $root sizing pass_width choice.csv]
    set comp [file join $root sizing comp choice.csv]
    set detect [file join $root sizing detect choice.csv]
    set out [file join $root sizing sizes.tcl]
    foreach {opt value} $argv {
        switch -- $opt {
            -bias   { set bias $value; set given 1 }
            -choice { set table $value }
            -comp   { set comp $value }
            -detect { set detect $value }
            -out    { set out $value }
            default { error "usage: tclsh sizing/make_sizes.tcl ?-bias V? ?-choice CSV? ?-comp CSV? ?-detect CSV? ?-out FILE?" }
        }
    }
    set r [choice [read_csv $table] $gate $bias]
    if {[dict get $r r3] ne "pass"} { error "make_sizes: $bias V leaves the gate [dict get $r gate_range_v] V of range (R3 needs 0.5 V)" }
    set status [expr {$given ? "the least of the body-bias hold window, sizing::fbb::hold, given as -bias" : "provisional, until the body-bias study gives its value"}]
    lassign [choice_file [sizes] $comp {cap_w_um cap_l_um miller_plates ff_plates}] sizes comp_provisional
    lassign [choice_file $sizes $detect {kick_w_um kick_l_um kick_plates}] sizes kick_provisional

    set lines [list \
        "# Generated by sizing/make_sizes.tcl from its design table and the studies' choice files; do not edit." \
        "#---------------------------------------------------------------" \
        "# sizes.tcl --- every size the schematics and layout read" \
        "#---------------------------------------------------------------" \
        "namespace eval sizes {" \
        "    # Pass array" \
        "    # [dict get $r fingers] fingers give [dict get $r dropout_mv] mV at 10 mA, gate $gate V, worst corner;" \
        "    # the gate keeps [dict get $r gate_range_v] V of range. Bias $status." \
        [format "    variable %-21s %s" pass_fingers [dict get $r fingers]] \
        [format "    variable %-21s %s" pass_w_um [dict get $r finger_w_um]] \
        [format "    variable %-21s %s" pass_l_um [dict get $r finger_l_um]] \
        [format "    variable %-21s %s" pass_fbb_v $bias] \
        [format "    variable %-21s %s" pass_fbb_provisional [expr {!$given}]] \
        "" \
        "    # Core blocks (lengths and widths in um, counts in fingers, segments or plates)"]
    set names [dict keys $sizes]
    foreach {name value note} $design { lappend order $name }
    foreach name [lsort [dict keys $sizes]] { if {$name ni $order} { lappend order $name } }
    foreach name $order {
        lappend lines [format "    variable %-21s %s" $name [dict get $sizes $name]]
    }
    lappend lines [format "    variable %-21s %s" plates_provisional [expr {$comp_provisional || $kick_provisional}]] "}"
    set fh [open $out w]
    puts $fh [join $lines \n]
    close $fh
    puts "wrote $out: [dict get $r fingers] fingers of [dict get $r finger_w_um] um, bias $bias V ($status), [dict size $sizes] core sizes"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    makesizes::main $::argv
}
