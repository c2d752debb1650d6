#!/usr/bin/env tclsh
#---------------------------------------------------------------
# bias.tcl --- bias, body bias, divider and quiescent split
#---------------------------------------------------------------
# Run from the project's root: tclsh sizing/bias.tcl ?-workers K?
# Writes sizing/bias/*.csv; runs go in build/sizing/bias/.

set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspice.tcl]
source [file join $here lib table.tcl]
source [file join $here lib circuit.tcl]
source [file join $here lib restemp.tcl]
source [file join $here fbb.tcl]
unset here

namespace eval sizing::bias {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable pass      cells/passarray_60.spice
    variable vins      {3.3 4.5}
    variable loads     {0 100e-6 10e-3}
    variable vref      1.2
    variable vout      3.0
    variable seeds     40
    variable temps     {-40 125}

    # Limits
    variable vref_limit  100e-9
    variable iq_limit    30e-6
    variable iq_aim      22e-6
    variable ratio_mv    12.0
    variable kcl_window  {0 100e-6}

    # A current from VIN that no meter sees, A
    variable meter_slack 1e-9

    # Quiescent split at tt 27 C, uA
    variable budget {divider 1.5 amplifier 5.5 bias 3.0 detectors 4.5 body 1.0}

    # Core sections and the meter on their VIN
    variable sections {
        "bias"                                          bias
        "error amplifier"                               amplifier
        "undershoot detector"                           under
        "overshoot detector"                            over
        "body-bias generator"                           body
        "divider, feed-forward and Miller capacitors"   {}
    }

    # Mirror outputs, with the bias amplifier's tail
    variable mirrors {MET MUT MOT MF MNC MNB MBT}

    # Pelgrom's AVT of one device, mV um, n and p
    # From the mirror and centroid tilers' report, as the kit's mismatch
    # cards give it: 11.6 mV um between two nfets.
    variable avt {n 8.2 p 12.0}

    # Devices whose gm/Id the hand estimate of the body bias reads
    variable hand_devices {MP0 MNB MB1 MB3}
}

#---------------------------------------------------------------
# Meters
#---------------------------------------------------------------

# TEXT (holding circuit::ldo) with 0 V sources on every VIN connection of
# the core, a section each, in RB's foot, at the divider's top and on the
# pass array's source and body. A core line on VIN outside a metered
# section, or a section not in the list, fails.
proc sizing::bias::meter {text} {
    variable sections
    set lines [split $text \n]
    set begin [lsearch -regexp $lines {^\.subckt\s+ldo_core\s}]
    set end [lsearch -regexp $lines {^\.ends\s+ldo_core}]
    if {$begin < 0 || $end < $begin} { error "bias: no subckt ldo_core to meter" }

    set section ""
    set meters {}
    set rb 0
    set div 0
    for {set i [expr {$begin + 1}]} {$i < $end} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\*\s*(.*?)\s*$} $line -> label]} {
            if {![dict exists $sections $label]} { error "bias: core section '$label' has no meter" }
            set section $label
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {"VIN" in $fields} {
            set tag [expr {$section eq "" ? "" : [dict get $sections $section]}]
            if {$tag eq ""} { error "bias: core line on VIN outside a metered section: '$line'" }
            set fields [lmap f $fields {expr {$f eq "VIN" ? "vin_$tag" : $f}}]
            if {$tag ni $meters} { lappend meters $tag }
        }

        # RB's foot and the divider's top
        if {[regexp {^XRB_[0-9]+$} [lindex $fields 0]] && [lindex $fields 2] eq "VSS"} {
            lset fields 2 rb_foot
            incr rb
        }
        if {[lindex $fields 0] eq "XRD_1" && [lindex $fields 1] eq "SENSE"} {
            lset fields 1 div_top
            incr div
        }
        lset lines $i [join $fields { }]
    }
    if {$rb != 1 || $div != 1} { error "bias: core has $rb foot of RB and $div top of RD, not one each" }
    foreach {label tag} $sections {
        if {$tag ne "" && $tag ni $meters} { error "bias: core section '$label' has no line on VIN" }
    }
    set added {}
    foreach tag $meters { lappend added "VM[string toupper $tag] VIN vin_$tag 0" }
    lappend added "VMRB rb_foot VSS 0" "VMDIV SENSE div_top 0"
    set lines [linsert $lines $end {*}$added]

    # Pass array's source and body
    set at [lsearch -regexp $lines {^XPASS\s+VOUT\s+PG\s+VIN\s+VBODY\s+VSS\s+\S+$}]
    if {$at < 0} { error "bias: no line XPASS VOUT PG VIN VBODY VSS in ldo_sizing" }
    set name [lindex [lindex $lines $at] end]
    set lines [lreplace $lines $at $at "XPASS VOUT PG vin_pass body_pass VSS $name" \
        "VMPASS VIN vin_pass 0" "VMWELL body_pass VBODY 0"]
    return [join $lines \n]
}

# Gates on VREF in the core; any other terminal on VREF fails
proc sizing::bias::vref_gates {core} {
    set gates 0
    foreach line [split $core \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {"VREF" ni $fields || [string match .* [lindex $fields 0]]} continue
        if {![regexp {fet} [lindex $fields 5]] || [lsearch -all $fields VREF] ne 2} {
            error "bias: VREF reaches more than a gate: '$line'"
        }
        incr gates
    }
    if {!$gates} { error "bias: no gate on VREF in the core" }
    return $gates
}

#---------------------------------------------------------------
# Runs
#---------------------------------------------------------------

# The study's runs; sizing::fault passes a resistor body's range error
# that stepping gets past, and parse judges the point reached
proc sizing::bias::run_jobs {jobs root workers} {
    return [sizing::run_all $jobs $root $workers]
}

#---------------------------------------------------------------
# Decks
#---------------------------------------------------------------

# Printed values: key -> vector
# Differences are taken in ngspice, because echo prints 6 digits: the
# ground current at 10 mA would carry 10 nA of rounding.
proc sizing::bias::probes {} {
    set meters {i(v.xldo.xcore.vmbias) i(v.xldo.xcore.vmamplifier) i(v.xldo.xcore.vmunder)
                i(v.xldo.xcore.vmover) i(v.xldo.xcore.vmbody) i(v.xldo.vmpass)}
    return [list \
        ivin      {-i(vin)} \
        iload     {@bload[i]} \
        ground    {-i(vin) - @bload[i]} \
        unmetered "-i(vin) - ([join $meters { + }])" \
        ivref     {-i(vref)} \
        vout      {v(vout)} \
        fbb       {v(vin) - v(xldo.vbody)} \
        ratio     {v(xldo.vfb) / v(vout)} \
        pg        {v(xldo.pg)} \
        vunder    {v(xldo.vunder)} \
        vover     {v(xldo.vover)} \
        rb        {i(v.xldo.xcore.vmrb)} \
        div       {i(v.xldo.xcore.vmdiv)} \
        through   {i(v.xldo.vmpass) - i(v.xldo.vmwell) - @bload[i]} \
        well      {i(v.xldo.vmwell)} \
        bias      {i(v.xldo.xcore.vmbias)} \
        amp       {i(v.xldo.xcore.vmamplifier)} \
        under     {i(v.xldo.xcore.vmunder)} \
        over      {i(v.xldo.xcore.vmover)} \
        body      {i(v.xldo.xcore.vmbody)}]
}

# Closed-loop deck at CORNER (a sizing::corners entry), VIN and load;
# SCALE 1 puts in the resistor-temperature stand-in
proc sizing::bias::deck {sizes corner vin iload {scale 0} {seed ""}} {
    variable root
    variable pass
    lassign $corner name process temp res cap
    set control ""
    foreach {key vector} [probes] {
        append control "let bias_probe = $vector\necho \"@ $key = \$&bias_probe\"\n"
    }
    append control [circuit::print_ops $sizes xldo.xcore {id gm}]
    set title "bias study, $name, VIN $vin V, load $iload A[expr {$scale ? ", resistors scaled to $temp C" : ""}]"
    set text [circuit::loop_deck $title [sizing::corner_header $process $temp $res $cap $seed] \
        $sizes [file join $root $pass] $vin $iload $control]
    set text [meter $text]
    if {$scale} { set text [restemp::scale $text $temp [restemp::sheet $res]] }
    return $text
}

proc sizing::bias::job_name {corner vin iload} {
    set load [dict get {0 i0 100e-6 i100u 10e-3 i10m} $iload]
    return [string map {. p} "[lindex $corner 0]_vin${vin}"]_$load
}

# Values of one run as a dict; a missing or garbled value fails, and so
# does an operating point that breaks KCL or a current no meter sees
proc sizing::bias::parse {text deck} {
    variable mirrors
    variable kcl_window
    variable meter_slack
    variable hand_devices
    set values [sizing::values $text $deck]
    circuit::converged $values $deck
    set out [dict create method [sizing::value $values loop_method $deck]]
    foreach {key vector} [probes] { dict set out $key [sizing::value $values $key $deck] }
    foreach dev $mirrors { dict set out $dev [sizing::value $values $dev.id $deck] }
    foreach dev $hand_devices {
        dict set out ${dev}_gmid [expr {[sizing::value $values $dev.gm $deck] / [sizing::value $values $dev.id $deck]}]
    }
    dict with out {}

    lassign $kcl_window low high
    if {![table::inside $ground $low $high]} {
        error "bias: $deck: VIN current less the load is [format %.4g $ground] A, outside $low to $high A (a wrong operating point)"
    }
    if {abs($unmetered) > $meter_slack} {
        error "bias: $deck: [format %.4g $unmetered] A from VIN passes no meter"
    }
    return $out
}

# Figures of one run, in uA, mV and nA
proc sizing::bias::figures {v} {
    variable mirrors
    set nominal $sizing::bias::vout
    set reference $sizing::bias::vref
    set out [dict create]
    dict with v {
        dict set out rb_ua [expr {$rb * 1e6}]
        foreach dev $mirrors { dict set out [string tolower $dev]_ua [expr {[set $dev] * 1e6}] }
        dict set out vref_na   [expr {$ivref * 1e9}]
        dict set out bias_mv   [expr {$fbb * 1e3}]
        dict set out well_na   [expr {$well * 1e9}]
        dict set out rf_ua     [expr {$body * 1e6}]
        dict set out rf_kohm   [expr {$fbb / $body / 1e3}]
        dict set out bias_ua   [expr {$bias * 1e6}]
        dict set out amp_ua    [expr {$amp * 1e6}]
        dict set out det_ua    [expr {($under + $over) * 1e6}]
        dict set out fbb_ua    [expr {($body + $well) * 1e6}]
        dict set out div_ua    [expr {$through * 1e6}]
        dict set out total_ua  [expr {$ground * 1e6}]
        dict set out idiv_ua   [expr {$div * 1e6}]
        dict set out rdiv_mohm [expr {$vout / $div / 1e6}]
        dict set out ratio     $ratio
        dict set out vout_v    $vout
        dict set out method    [expr {int($method)}]
    }
    foreach dev $sizing::bias::hand_devices { dict set out [string tolower $dev]_gmid [dict get $v ${dev}_gmid] }
    dict set out ratio_err_mv [expr {($reference / [dict get $out ratio] - $nominal) * 1e3}]
    return $out
}

#---------------------------------------------------------------
# Checks
#---------------------------------------------------------------

# Body bias of ROWS (dicts with KEY in mV) against the hold window LOW to
# HIGH in V: dict least greatest (rows), low_margin_mv high_margin_mv pass
proc sizing::bias::window {rows key low high} {
    set least [table::worst $rows $key min]
    set greatest [table::worst $rows $key max]
    set lm [expr {[dict get $least $key] - $low * 1e3}]
    set hm [expr {$high * 1e3 - [dict get $greatest $key]}]
    set ok [expr {[table::inside [dict get $least $key] [expr {$low * 1e3}] ""]
                  && [table::inside [dict get $greatest $key] "" [expr {$high * 1e3}]]}]
    return [dict create least $least greatest $greatest low_margin_mv $lm high_margin_mv $hm pass $ok]
}

# Greatest quiescent current of ROWS (total_ua) against LIMIT in A
proc sizing::bias::iq {rows limit} {
    set worst [table::worst $rows total_ua max]
    return [dict create worst $worst pass [table::inside [dict get $worst total_ua] "" [expr {$limit * 1e6}]]]
}

# Each block of ROW against BUDGET (uA): dict block -> {value budget pass}
proc sizing::bias::shares {row budget} {
    set columns {divider div_ua amplifier amp_ua bias bias_ua detectors det_ua body fbb_ua}
    set out [dict create]
    dict for {block share} $budget {
        if {![dict exists $columns $block]} { error "bias: budget block '$block' is not one of [dict keys $columns]" }
        set column [dict get $columns $block]
        if {![dict exists $row $column]} { error "bias: the row has no $column" }
        set value [dict get $row $column]
        dict set out $block [list $value $share [table::inside $value "" $share]]
    }
    return $out
}

# Greatest magnitude of the current drawn from VREF over ROWS (vref_na)
proc sizing::bias::vref_draw {rows limit} {
    set magnitudes [lmap r $rows {dict set r abs_na [expr {abs([dict get $r vref_na])}]}]
    set worst [table::worst $magnitudes abs_na max]
    return [dict create worst $worst pass [table::inside [dict get $worst abs_na] "" [expr {$limit * 1e9}]]]
}

# Spread of VOUT = VREF / ratio over the samples RATIOS: dict mean_v
# sigma_mv three_sigma_mv pass (3 sigma within LIMIT mV)
proc sizing::bias::spread {ratios vref limit} {
    foreach r $ratios {
        if {![string is double -strict $r] || $r <= 0} { error "bias: ratio '$r' is not a positive number" }
    }
    lassign [table::stats [lmap r $ratios {expr {$vref / $r}}]] mean sigma
    set three [expr {3 * $sigma * 1e3}]
    return [dict create mean_v $mean sigma_mv [expr {$sigma * 1e3}] three_sigma_mv $three pass [table::inside $three "" $limit]]
}

# 3 sigma of VOUT in mV from the card's body mismatch, by hand: each
# segment's relative sigma is MM / sqrt(w l), the segments equal
proc sizing::bias::spread_hand {sizes mm vout} {
    dict with sizes {}
    set per [expr {$mm / sqrt($div_w_um * $div_seg_l_um)}]
    set top [expr {$div_seg_per_unit * $div_top_units}]
    set bottom [expr {$div_seg_per_unit * $div_bottom_units}]
    set r [expr {double($bottom) / ($top + $bottom)}]
    return [expr {3 * $vout * (1 - $r) * $per * sqrt(1.0 / $bottom + 1.0 / $top) * 1e3}]
}

# 3 sigma of the body bias in mV from mismatch, by hand, at ROW (figures
# of a nominal run): RF, the sink's resistors RFS, RX and RB, MB5 against
# its copy MF, and the bias amplifier's offset on VREF
proc sizing::bias::body_hand {sizes row mm} {
    variable avt
    variable vref
    dict with sizes {}
    set area [expr {$unit_w_um * $unit_l_um}]
    set n [expr {[dict get $avt n] / sqrt($area) * 1e-3}]
    set p [expr {[dict get $avt p] / sqrt($area) * 1e-3}]
    set segment [expr {$res_w_um * $res_seg_l_um}]
    # RB and RX enter the sink's current with the weight RX / (RB + RX)
    set weight [expr {double($bias_cas_segments) / ($bias_cas_segments + $bias_r_segments)}]
    set vcn [expr {$vref * (1.0 + double($bias_cas_segments) / $bias_r_segments)}]
    set terms [dict create]
    dict set terms rf [expr {$mm / sqrt($res_w_um * $fbb_rf_l_um)}]
    dict set terms rfs [expr {$mm / sqrt($segment * ($bias_cas_segments + $bias_r_segments))}]
    dict set terms rx [expr {$weight * $mm / sqrt($segment * $bias_cas_segments)}]
    dict set terms rb [expr {$weight * $mm / sqrt($segment * $bias_r_segments)}]
    dict set terms sink [expr {$n * sqrt(1.0 / $bias_master_n + 1.0 / $fbb_sink_n) / $vcn}]
    set offset [expr {sqrt(2.0 / $bias_amp_n) * hypot($n, $p * [dict get $row mb3_gmid] / [dict get $row mb1_gmid])}]
    dict set terms amplifier [expr {$offset / $vref}]
    set sum 0.0
    dict for {k v} $terms { set sum [expr {$sum + $v * $v}] }
    dict set terms total [expr {sqrt($sum)}]
    dict set terms three_sigma_mv [expr {3 * sqrt($sum) * [dict get $row bias_mv]}]
    return $terms
}

# sw_mm_sky130_fd_pr__res_xhigh_po from the kit's global models
proc sizing::bias::card_mismatch {} {
    set path [file join $restemp::kit continuous models_global.spice]
    if {![regexp -line {^\+\s*sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} [restemp::slurp $path] -> mm]} {
        error "bias: $path holds no sw_mm_sky130_fd_pr__res_xhigh_po"
    }
    return $mm
}

# PNP base current of N fingers in nA at CORNER, VIN and a bias in mV,
# from the body-bias study, read at its next grid point up
proc sizing::bias::pnp_base {curves n corner vin bias_mv} {
    set key [list $corner $vin]
    if {![dict exists $curves $key]} { error "bias: the body-bias study has no corner $corner, VIN $vin" }
    foreach p [dict get $curves $key] {
        if {[lindex $p 0] >= $bias_mv} { return [sizing::fbb::total $n [lindex $p 3] [lindex $p 4]] }
    }
    error "bias: the body-bias study at $corner, VIN $vin ends below $bias_mv mV"
}

# ROW with the PNP base current of N fingers and the bias it leaves
proc sizing::bias::with_pnp {row curves n} {
    set base [pnp_base $curves $n [dict get $row corner] [dict get $row vin_v] [dict get $row bias_mv]]
    dict set row pnp_base_na $base
    dict set row bias_pnp_mv [expr {[dict get $row bias_mv] - [dict get $row rf_kohm] * $base * 1e-3}]
    return $row
}


#---------------------------------------------------------------
# Divider and segment decks
#---------------------------------------------------------------

# The divider's lines as the core writes them, as subckt divider
proc sizing::bias::divider {sizes} {
    set lines [lsearch -all -inline -regexp [split [circuit::core $sizes] \n] {^XRDB?_[0-9]+\s}]
    dict with sizes {}
    set want [expr {$div_seg_per_unit * ($div_top_units + $div_bottom_units)}]
    if {[llength $lines] != $want} { error "bias: the core's divider has [llength $lines] segments, not $want" }
    return ".subckt divider SENSE VFB VSS\n[join $lines \n]\n.ends divider\n"
}

# The divider alone at tt 27 C, SENSE at VOUT; SEED a mismatch sample or empty
proc sizing::bias::divider_deck {sizes seed} {
    variable vout
    set text "* divider ratio[expr {$seed eq "" ? "" : ", mismatch sample $seed"}]\n"
    append text [sizing::corner tt_27 $seed] [divider $sizes]
    append text "XDIV sense vfb 0 divider\nVSENSE sense 0 $vout\n"
    append text ".control\nop\nlet bias_probe = v(vfb) / v(sense)\necho \"@ ratio = \$&bias_probe\"\n"
    append text "let bias_probe = -i(vsense)\necho \"@ idiv = \$&bias_probe\"\n.endc\n.end\n"
    return $text
}

# One W 0.69, L 95 segment at the low sheet resistance, r1 and the
# substrate at 0 so that the card's substrate term is 1; SCALE 1 puts in
# the stand-in
proc sizing::bias::segment_deck {temp scale} {
    set text "* one xres segment, $temp C, low sheet resistance[expr {$scale ? ", stand-in" : ""}]\n"
    append text [sizing::corner_header ff $temp low low]
    append text "VA a 0 0.3\nXR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=95 mult=1\n"
    append text ".control\nop\nlet bias_probe = 0.3 / -i(va)\necho \"@ r = \$&bias_probe\"\n.endc\n.end\n"
    if {$scale} { set text [restemp::scale $text $temp [restemp::sheet low]] }
    return $text
}

#---------------------------------------------------------------
# Study
#---------------------------------------------------------------

proc sizing::bias::f {format value} { return [format $format $value] }

proc sizing::bias::run {workers} {
    variable root
    variable vins
    variable loads
    variable temps
    variable seeds
    variable vref
    variable vout
    variable vref_limit
    variable iq_limit
    variable iq_aim
    variable ratio_mv
    variable budget
    uplevel #0 [list source [file join $root sizing sizes.tcl]]
    set sizes [circuit::sizes]
    set fingers [dict get $sizes pass_fingers]
    set hold [sizing::fbb::hold $fingers]
    set low [dict get $hold low_v]
    set high [dict get $hold high_v]
    set gates [vref_gates [circuit::core $sizes]]
    set curves [sizing::fbb::curves [sizing::fbb::leakage_rows] [lmap c [sizing::corners] {lindex $c 0}] $sizing::fbb::vins]

    # Jobs: closed loop plain and scaled, divider samples, one segment
    set jobs {}
    set loop {}
    foreach corner [sizing::corners] {
        foreach vin $vins {
            foreach iload $loads {
                set name [job_name $corner $vin $iload]
                lappend loop [list $name $corner $vin $iload]
                lappend jobs [list $name [deck $sizes $corner $vin $iload]]
                if {[lindex $corner 2] in $temps} {
                    lappend jobs [list ${name}_scaled [deck $sizes $corner $vin $iload 1]]
                }
            }
        }
    }
    lappend jobs [list divider_nominal [divider_deck $sizes ""]]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend jobs [list divider_seed$seed [divider_deck $sizes $seed]]
    }
    set tt27 [lsearch -inline -index 0 [sizing::corners] tt_27]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend jobs [list body_seed$seed [deck $sizes $tt27 [lindex $vins 0] 0 0 $seed]]
    }
    set segments {segment_25 25 0 segment_125 125 0 segment_125_scaled 125 1}
    foreach {name temp scale} $segments { lappend jobs [list $name [segment_deck $temp $scale]] }
    set started [clock milliseconds]
    set out [run_jobs $jobs [file join $root build sizing bias runs] $workers]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # Rows
    set rows {}
    set scaled {}
    foreach job $loop {
        lassign $job name corner vin iload
        set row [dict create corner [lindex $corner 0] temp [lindex $corner 2] res [lindex $corner 3] \
            vin_v $vin load_ma [expr {$iload * 1e3}] load $iload]
        lappend rows [with_pnp [dict merge $row [figures [parse [dict get $out $name] $name.sp]]] $curves $fingers]
        if {[dict exists $out ${name}_scaled]} {
            dict set scaled $name [with_pnp [dict merge $row [figures [parse [dict get $out ${name}_scaled] ${name}_scaled.sp]]] $curves $fingers]
        }
    }
    set idle [lmap r $rows {expr {[dict get $r load] == 0 ? $r : [continue]}}]
    set outdir [file join $root sizing bias]
    set by "Generated by sizing/bias.tcl; do not edit."
    table::write [file join $outdir sizes.csv] {name value} [lmap k [lsort [dict keys $sizes]] {list $k [dict get $sizes $k]}] \
        "$by The sizes the study read from sizing/sizes.tcl."

    # Bias currents
    set header {corner vin_v rb_ua met_ua mut_ua mot_ua mf_ua mnc_ua mnb_ua mbt_ua vref_na}
    table::write [file join $outdir currents.csv] $header \
        [lmap r $idle {list [dict get $r corner] [dict get $r vin_v] {*}[lmap k [lrange $header 2 end-1] {f %.4f [dict get $r $k]}] [f %.4g [dict get $r vref_na]]}] \
        "$by Closed-loop operating points at no load, uA: the current in RB, each mirror's output and the bias amplifier's tail (MBT); vref_na is the current drawn from VREF."

    # Body bias
    set header {corner vin_v load_ma bias_mv well_na rf_ua mf_ua rf_kohm pnp_base_na bias_pnp_mv method}
    table::write [file join $outdir body.csv] $header \
        [lmap r $rows {list [dict get $r corner] [dict get $r vin_v] [f %g [dict get $r load_ma]] [f %.2f [dict get $r bias_mv]] \
            [f %.4g [dict get $r well_na]] [f %.4f [dict get $r rf_ua]] [f %.4f [dict get $r mf_ua]] [f %.2f [dict get $r rf_kohm]] \
            [f %.4g [dict get $r pnp_base_na]] [f %.2f [dict get $r bias_pnp_mv]] [dict get $r method]}] \
        "$by VIN - VBODY (bias_mv) with the pass array's junctions; method: the op method of circuit::loop_deck that held (1 plain op); well_na: current out of the array's body into VBODY; rf_ua: current in RF; mf_ua: the sink; pnp_base_na: base current of $fingers fingers from sizing/fbb/leakage.csv at its next bias up, not in the simulation; bias_pnp_mv: bias_mv less that current in RF. Hold window $low to $high V (sizing::fbb::hold $fingers)."

    # Divider over corners, and its mismatch
    set header {corner vin_v rdiv_mohm idiv_ua ratio ratio_err_mv}
    table::write [file join $outdir divider.csv] $header \
        [lmap r $idle {list [dict get $r corner] [dict get $r vin_v] [f %.5f [dict get $r rdiv_mohm]] [f %.4f [dict get $r idiv_ua]] \
            [f %.7f [dict get $r ratio]] [f %.3f [dict get $r ratio_err_mv]]}] \
        "$by Divider in the closed loop at no load: resistance SENSE to VSS, current, VFB / SENSE and VOUT error VREF / ratio - $vout V, mV."
    set nominal [sizing::values [dict get $out divider_nominal] divider_nominal.sp]
    set samples {}
    set ratios {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set v [sizing::values [dict get $out divider_seed$seed] divider_seed$seed.sp]
        set ratio [sizing::value $v ratio divider_seed$seed.sp]
        lappend ratios $ratio
        lappend samples [list $seed [f %.7f $ratio] [f %.5f [expr {$vref / $ratio}]] [f %.4f [expr {[sizing::value $v idiv divider_seed$seed.sp] * 1e6}]]]
    }
    table::write [file join $outdir mismatch.csv] {seed ratio vout_v idiv_ua} $samples \
        "$by The core's divider alone at tt_27, SENSE at $vout V, the kit's mismatch on with .option seed=SEED; vout_v = VREF / ratio."
    set spread [spread $ratios $vref $ratio_mv]
    set mm [card_mismatch]
    set hand_mv [spread_hand $sizes $mm $vout]

    # Mismatch of the body bias
    set body_rows {}
    set biases {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set f [figures [parse [dict get $out body_seed$seed] body_seed$seed.sp]]
        lappend biases [dict get $f bias_mv]
        lappend body_rows [list $seed [f %.2f [dict get $f bias_mv]] [f %.4f [dict get $f rb_ua]] [f %.4f [dict get $f mf_ua]] \
            [f %.5f [expr {[dict get $f mf_ua] / [dict get $f rb_ua]}]] [f %.2f [dict get $f rf_kohm]] [f %.4f [dict get $f total_ua]]]
    }
    table::write [file join $outdir body_mismatch.csv] {seed bias_mv rb_ua mf_ua mf_over_rb rf_kohm total_ua} $body_rows \
        "$by Closed loop at tt_27, VIN [lindex $vins 0] V, no load, the kit's mismatch on with .option seed=SEED: the body bias and what sets it."
    lassign [table::stats $biases] body_mean body_sigma
    set nominal_row [lindex [lmap r $rows {expr {[dict get $r corner] eq "tt_27" && [dict get $r vin_v] == [lindex $vins 0] && [dict get $r load] == 0 ? $r : [continue]}}] 0]
    set body_hand [body_hand $sizes $nominal_row [card_mismatch]]

    # Quiescent split
    set header {corner vin_v bias_ua amp_ua det_ua fbb_ua div_ua total_ua}
    table::write [file join $outdir quiescent.csv] $header \
        [lmap r $idle {list [dict get $r corner] [dict get $r vin_v] {*}[lmap k [lrange $header 2 end] {f %.4f [dict get $r $k]}]}] \
        "$by Current from VIN at no load by block, uA: bias; error amplifier with its cascode branch; both detectors; body-bias generator (RF and the array's body current); divider through the pass device; total = -i(VIN)."

    # Stand-in against plain runs
    set header {corner temp_c res factor vin_v load_ma}
    set pairs {rb_ua %.4f met_ua %.4f mbt_ua %.4f mf_ua %.4f bias_mv %.2f well_na %.4g total_ua %.4f vout_v %.5f}
    foreach {k fmt} $pairs { lappend header ${k}_plain ${k}_scaled }
    set restemp_rows {}
    set scaled_rows {}
    foreach r $rows {
        set name [job_name [list [dict get $r corner]] [dict get $r vin_v] [dict get $r load]]
        if {![dict exists $scaled $name]} continue
        set s [dict get $scaled $name]
        lappend scaled_rows $s
        set line [list [dict get $r corner] [dict get $r temp] [dict get $r res] \
            [f %.5f [restemp::factor [dict get $r temp] [restemp::sheet [dict get $r res]]]] [dict get $r vin_v] [f %g [dict get $r load_ma]]]
        foreach {k fmt} $pairs { lappend line [f $fmt [dict get $r $k]] [f $fmt [dict get $s $k]] }
        lappend restemp_rows $line
    }
    table::write [file join $outdir restemp.csv] $header $restemp_rows \
        "$by The corners at [join $temps { and }] C without (plain) and with (scaled) every res_xhigh_po body scaled by the card's tc1 and tc2 at the corner's sheet resistance (sizing/lib/restemp.tcl); total_ua: VIN current less the load."
    set hand_rows {}
    set r25 [sizing::value [sizing::values [dict get $out segment_25] segment_25.sp] r segment_25.sp]
    foreach {name temp scale} $segments {
        set r [sizing::value [sizing::values [dict get $out $name] $name.sp] r $name.sp]
        set want [expr {$r25 * [restemp::factor $temp [restemp::sheet low]]}]
        lappend hand_rows [list $name $temp low $scale [f %.4f [expr {$r / 1e3}]] [f %.4f [expr {$want / 1e3}]] [f %.6f [expr {$r / $want}]]]
    }
    table::write [file join $outdir restemp_hand.csv] {run temp_c res stand_in r_kohm hand_kohm sim_over_hand} $hand_rows \
        "$by One segment W 0.69 L 95 at 0.3 V, low sheet resistance; hand_kohm: the 25 C run times the card's factor 1 + tc1 (T - 25) + tc2 (T - 25)^2."

    # Checks: limits pass or fail, the aim and the split are within or over
    set idle_scaled [lmap r $scaled_rows {expr {[dict get $r load] == 0 ? $r : [continue]}}]
    set ff125 [lmap r $idle {expr {[dict get $r corner] eq "ff_125" ? $r : [continue]}}]
    set ff125_scaled [lmap r $idle_scaled {expr {[dict get $r corner] eq "ff_125" ? $r : [continue]}}]
    set checks {}
    set v [vref_draw $idle $vref_limit]
    lappend checks [check vref_draw_na [dict get $v worst] abs_na "" [expr {$vref_limit * 1e9}] [verdict [dict get $v pass]]]
    foreach {label group} [list plain $rows scaled $scaled_rows] {
        foreach key {bias_mv bias_pnp_mv} {
            set w [window $group $key $low $high]
            set least [dict get $w least]
            set greatest [dict get $w greatest]
            lappend checks [check ${key}_least_$label $least $key [expr {$low * 1e3}] "" \
                [verdict [expr {[dict get $w low_margin_mv] >= 0}]]]
            lappend checks [check ${key}_greatest_$label $greatest $key "" [expr {$high * 1e3}] \
                [verdict [expr {[dict get $w high_margin_mv] >= 0}]]]
        }
        lappend checks [check well_na_greatest_$label [table::worst $group well_na max] well_na "" "" reported]
    }
    set w [window $rows bias_mv $low $high]
    set three [expr {3 * $body_sigma}]
    lappend checks [check bias_mv_three_sigma {} "" "" "" reported $three]
    lappend checks [check bias_mv_three_sigma_hand {} "" "" "" reported [dict get $body_hand three_sigma_mv]]
    lappend checks [check bias_mv_least_less_3sigma [dict get $w least] "" [expr {$low * 1e3}] "" \
        [verdict [expr {[dict get $w low_margin_mv] >= $three}]] [expr {[dict get [dict get $w least] bias_mv] - $three}]]
    lappend checks [check bias_mv_greatest_plus_3sigma [dict get $w greatest] "" "" [expr {$high * 1e3}] \
        [verdict [expr {[dict get $w high_margin_mv] >= $three}]] [expr {[dict get [dict get $w greatest] bias_mv] + $three}]]
    lappend checks [check ratio_three_sigma_mv {} "" "" $ratio_mv [verdict [dict get $spread pass]] [dict get $spread three_sigma_mv]]
    lappend checks [check ratio_three_sigma_hand_mv {} "" "" "" reported $hand_mv]
    foreach {label group limit words} [list iq_plain $idle $iq_limit {pass fail} iq_scaled $idle_scaled $iq_limit {pass fail} \
            iq_ff125_plain $ff125 $iq_aim {within over} iq_ff125_scaled $ff125_scaled $iq_aim {within over}] {
        set q [iq $group $limit]
        lappend checks [check $label [dict get $q worst] total_ua "" [expr {$limit * 1e6}] [verdict [dict get $q pass] $words]]
    }
    foreach r $idle {
        if {[dict get $r corner] ne "tt_27"} continue
        dict for {block entry} [shares $r $budget] {
            lassign $entry value share ok
            lappend checks [check split_$block $r "" "" $share [verdict $ok {within over}] $value]
        }
    }
    set segment [lindex $hand_rows end]
    lappend checks [check restemp_hand_ratio {} "" 0.999 1.001 [verdict [table::inside [lindex $segment end] 0.999 1.001]] [lindex $segment end]]
    table::write [file join $outdir summary.csv] {check value low high corner vin_v load_ma result} $checks \
        "$by Checks of the study: limits pass or fail; the 22 uA aim and the split at tt_27 within or over; well_na and the hand figures reported only. ratio_three_sigma_mv from $seeds samples, mean VOUT [f %.5f [dict get $spread mean_v]] V; hand figure from sw_mm_sky130_fd_pr__res_xhigh_po = $mm. bias_mv_three_sigma from $seeds samples at tt_27, mean [f %.2f $body_mean] mV; its hand terms (relative sigma): [join [lmap {k v} $body_hand {list $k [f %.4g $v]}] {, }]."

    return [dict create checks $checks runs [llength $jobs] wall $wall gates $gates hold $hold \
        nominal_ratio [sizing::value $nominal ratio divider_nominal.sp]]
}

# One row of summary.csv; VALUE is ROW's KEY unless given
proc sizing::bias::check {name row key low high result {value ""}} {
    if {$value eq ""} { set value [dict get $row $key] }
    set where [expr {[dict exists $row corner] ? [list [dict get $row corner] [dict get $row vin_v] [f %g [dict get $row load_ma]]] : {- - -}}]
    return [list $name [f %.4g $value] $low $high {*}$where $result]
}

proc sizing::bias::verdict {ok {words {pass fail}}} {
    return [lindex $words [expr {$ok ? 0 : 1}]]
}

#---------------------------------------------------------------
# Command line
#---------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set workers 2
    foreach {option value} $argv {
        switch -- $option {
            -workers { set workers $value }
            default  { puts stderr "usage: tclsh sizing/bias.tcl ?-workers K?"; exit 2 }
        }
    }
    set r [sizing::bias::run $workers]
    set failed 0
    foreach c [dict get $r checks] {
        puts [format "%-28s %10s  %-6s %-6s %-8s %-4s %-4s %s" {*}$c]
        if {[lindex $c end] eq "fail"} { incr failed }
    }
    puts "VREF reaches [dict get $r gates] gates; hold window [dict get $r hold]; divider ratio [dict get $r nominal_ratio] without mismatch"
    puts "[dict get $r runs] ngspice runs on $workers workers in [dict get $r wall] s wall (nproc [exec nproc], load [lindex [exec cat /proc/loadavg] 0])"
    exit [expr {$failed > 0}]
}
