#!/usr/bin/env tclsh
#---------------------------------------------------------------
# core.tcl --- closed-loop operating points and the error budget
#---------------------------------------------------------------
# Run from the project's root: tclsh sizing/core.tcl ?-workers K?
# Writes sizing/core/op.csv and sizing/core/budget.csv; runs in
# build/sizing/core/.
source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib circuit.tcl]
source [file join [file dirname [info script]] lib table.tcl]

namespace eval sizing::core {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable vins  {3.3 4.5}
    variable loads {0 100e-6 10e-3}
    variable vref  1.2
    # Convergence guard: VIN's current less the load's, A
    variable kcl_low  0
    variable kcl_high 100e-6
    # Output error budget at VOUT, mV (the plan's section 6)
    variable budget {
        systematic 10
        line       10
        load       8
    }
    variable nominal 3.0
}

#---------------------------------------------------------------
# Runs
#---------------------------------------------------------------

proc sizing::core::control {} {
    return [join [list \
        {let iq = -i(vin)} \
        {echo "@ ivin = $&iq"} \
        {echo "@ iload = $&@bload[i]"} \
        {echo "@ vout = $&v(vout)"} \
        {echo "@ vfb = $&v(xldo.vfb)"} \
        {echo "@ pg = $&v(xldo.pg)"} \
        {echo "@ vbody = $&v(xldo.vbody)"} \
        {echo "@ vunder = $&v(xldo.vunder)"} \
        {echo "@ vover = $&v(xldo.vover)"} \
        {let iref = -i(vref)} \
        {echo "@ iref = $&iref"}] \n]
}

proc sizing::core::job_name {corner vin load} {
    return [format "%s_v%s_i%s" $corner [string map {. p} $vin] [string map {. p - m} $load]]
}

# One op.csv row from a run's values; a broken KCL is an error
proc sizing::core::row {corner vin load values deck} {
    variable kcl_low
    variable kcl_high
    variable vref
    circuit::converged $values $deck
    foreach k {ivin iload vout vfb pg vbody vunder vover iref} {
        set $k [sizing::value $values $k $deck]
    }
    set rest [expr {$ivin - $iload}]
    if {![table::inside $rest $kcl_low $kcl_high]} {
        error "core: $deck did not converge: VIN gives [format %.4g $ivin] A against a load of [format %.4g $iload] A"
    }
    return [list $corner $vin $load [format %.5f $vout] [format %.3f [expr {($vfb - $vref) * 1e3}]] \
        [format %.4f $pg] [format %.3f [expr {($vin - $pg)}]] [format %.3f [expr {$rest * 1e6}]] \
        [format %.4f [expr {$vin - $vbody}]] [format %.3f $vunder] [format %.3f $vover] [format %.2f [expr {$iref * 1e9}]]]
}

variable sizing::core::header {corner vin_v iload_a vout_v vfb_err_mv pg_v vsg_v rest_ua body_bias_v vunder_v vover_v iref_na}

#---------------------------------------------------------------
# Budget
#---------------------------------------------------------------

# Systematic, line and load error over ROWS (op.csv dicts), mV at VOUT:
# systematic the greatest |VOUT - 3.0 V| at 100 uA and 10 mA, line the
# greatest |VOUT(4.5) - VOUT(3.3)| at one corner and load (100 uA or
# 10 mA, as the line row), load the
# greatest |VOUT(100 uA) - VOUT(10 mA)| at one corner and VIN
proc sizing::core::errors {rows} {
    variable nominal
    set at [dict create]
    foreach r $rows {
        dict set at [list [dict get $r corner] [expr {double([dict get $r vin_v])}] [expr {double([dict get $r iload_a])}]] [dict get $r vout_v]
    }
    set out [dict create systematic {0 -} line {0 -} load {0 -}]
    dict for {key vout} $at {
        lassign $key corner vin load
        if {$load > 0} {
            set e [expr {abs($vout - $nominal) * 1e3}]
            if {$e > [lindex [dict get $out systematic] 0]} { dict set out systematic [list $e "$corner $vin V [format %g $load] A"] }
        }
        if {$load > 0 && $vin == 3.3 && [dict exists $at [list $corner 4.5 $load]]} {
            set e [expr {abs([dict get $at [list $corner 4.5 $load]] - $vout) * 1e3}]
            if {$e > [lindex [dict get $out line] 0]} { dict set out line [list $e "$corner [format %g $load] A"] }
        }
        if {$load == 100e-6 && [dict exists $at [list $corner $vin 0.01]]} {
            set e [expr {abs([dict get $at [list $corner $vin 0.01]] - $vout) * 1e3}]
            if {$e > [lindex [dict get $out load] 0]} { dict set out load [list $e "$corner $vin V"] }
        }
    }
    foreach k {systematic line load} {
        if {[lindex [dict get $out $k] 1] eq "-"} { error "core: no pair of points gives the $k error" }
    }
    return $out
}

# Budget rows {term budget_mv figure_mv where pass}
proc sizing::core::budget_rows {errors} {
    variable budget
    set out {}
    dict for {term limit} $budget {
        lassign [dict get $errors $term] e where
        lappend out [list $term $limit [format %.2f $e] "$where" [expr {$e <= $limit ? "pass" : "fail"}]]
    }
    return $out
}

#---------------------------------------------------------------
# Main
#---------------------------------------------------------------

proc sizing::core::main {argv} {
    variable root
    variable vins
    variable loads
    variable header
    set workers 8
    foreach {opt value} $argv {
        switch -- $opt {
            -workers { set workers $value }
            default  { error "usage: tclsh sizing/core.tcl ?-workers K?" }
        }
    }
    uplevel #0 [list source [file join $root sizing sizes.tcl]]
    set sizes [circuit::sizes]
    set pass [file join $root cells passarray_$::sizes::pass_fingers.spice]

    set jobs {}
    set points {}
    foreach c [sizing::corners] {
        set corner [lindex $c 0]
        foreach vin $vins {
            foreach load $loads {
                set name [job_name $corner $vin $load]
                lappend jobs [list $name [circuit::loop_deck $name [sizing::corner $corner] $sizes $pass $vin $load [control]]]
                lappend points [list $name $corner $vin $load]
            }
        }
    }
    set out [sizing::run_all $jobs [file join $root build sizing core] $workers]

    set rows {}
    foreach p $points {
        lassign $p name corner vin load
        lappend rows [row $corner $vin $load [sizing::values [dict get $out $name] $name] $name]
    }
    set dir [file join $root sizing core]
    table::write [file join $dir op.csv] $header $rows \
        "Generated by sizing/core.tcl; do not edit. Closed-loop operating points of the sizing netlist (sizing/lib/circuit.tcl) from sizing/sizes.tcl, SENSE on VOUT, 100 pF, VREF 1.2 V."
    set errors [errors [table::read [file join $dir op.csv]]]
    table::write [file join $dir budget.csv] {term budget_mv figure_mv where result} [budget_rows $errors] \
        "Generated by sizing/core.tcl; do not edit. Output error terms at VOUT from op.csv against the plan's budget."
    puts "wrote $dir/op.csv ([llength $rows] points) and budget.csv"
    foreach r [budget_rows $errors] { puts [join $r {  }] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    sizing::core::main $::argv
}
