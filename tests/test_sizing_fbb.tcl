#---------------------------------------------------------------
# test_sizing_fbb.tcl --- body-bias picker, reader and junction
#---------------------------------------------------------------
source [file join $t::root sizing fbb.tcl]
set fx [file join $t::root tests cases sizing]
set two_corners {tt_27 ff_125}
set both_vin {3.3 4.5}

proc t::must_fail {pattern body} {
    if {![catch {uplevel 1 $body} msg]} { error "no error" }
    t::expect_match $pattern $msg "error"
}

#---------------------------------------------------------------
# Picking the bias
#---------------------------------------------------------------
t::check "fbb pick: 99.9 nA at 300 mV keeps 300 mV" {
    set p [sizing::fbb::pick [sizing::fbb::leakage_rows [file join $fx fbb_under.csv]] 16 $two_corners $both_vin]
    t::expect_equal [dict get $p bias_mv] 300 "bias"
    t::expect_equal [format %.1f [dict get $p worst_na]] 99.9 "worst"
    t::expect_equal [list [dict get $p corner] [dict get $p vin]] {ff_125 4.5} "worst corner"
    t::expect_equal [dict get $p next_mv] 305 "first bias over"
}
t::check "fbb pick: 100.1 nA at 300 mV falls back to 295 mV" {
    set p [sizing::fbb::pick [sizing::fbb::leakage_rows [file join $fx fbb_past.csv]] 16 $two_corners $both_vin]
    t::expect_equal [dict get $p bias_mv] 295 "bias"
    t::expect_equal [format %.1f [dict get $p next_na]] 100.1 "leakage at 300 mV"
}
t::check "fbb pick: over the limit at the least bias fails" {
    t::must_fail {16 fingers leak 90 nA at 295 mV.*over 50 nA at the least bias} {
        sizing::fbb::pick [sizing::fbb::leakage_rows [file join $fx fbb_under.csv]] 16 $two_corners $both_vin 50
    }
}
t::check "fbb pick: a missing corner fails, naming it" {
    t::must_fail {no leakage at corner ff_125, VIN 4.5} {
        sizing::fbb::pick [sizing::fbb::leakage_rows [file join $fx fbb_no_corner.csv]] 16 $two_corners $both_vin
    }
}
t::check "fbb pick: a corner outside the list fails" {
    t::must_fail {corner ff_125, VIN 3.3 is not in the list} {
        sizing::fbb::pick [sizing::fbb::leakage_rows [file join $fx fbb_under.csv]] 16 {tt_27} $both_vin
    }
}
t::check "fbb worst of: the larger value wins in either order" {
    t::expect_equal [sizing::fbb::worst_of {ss_125 99.5 ff_125 100.5}] {ff_125 100.5} "larger second"
    t::expect_equal [sizing::fbb::worst_of {ff_125 100.5 ss_125 99.5}] {ff_125 100.5} "larger first"
}
t::check "fbb worst of: a value that is not a number fails" {
    t::must_fail {ss_125 has no number} { sizing::fbb::worst_of {ff_125 1.0 ss_125 n/a} }
    t::must_fail {ss_125 has no number} { sizing::fbb::worst_of {ff_125 1.0 ss_125 NaN} }
}
t::check "fbb sink: a curve under the limit to the sweep's end allows only its base current there" {
    set k [sizing::fbb::sink [sizing::fbb::leakage_rows [file join $fx fbb_under.csv]] 16 $two_corners $both_vin]
    t::expect_equal [format %.4f [dict get $k isink_na]] 0.0500 "sink"
    t::expect_equal [dict get $k binding] {tt_27 3.3} "binding corner"
    # ff_125 holds no point at or below where it settles, so only 0 mV is sure
    t::expect_equal [list [dict get $k low_mv] [dict get $k high_mv]] {0 305} "settled biases"
}

#---------------------------------------------------------------
# Reading runs and tables
#---------------------------------------------------------------
t::check "fbb parse: a garbled value line fails, naming deck and line" {
    t::must_fail {fbb_garbled.sp line 6: unparsed value line '@ jsi.300 = 1.0.2789E-13'} {
        sizing::fbb::parse [sizing::slurp [file join $fx fbb_garbled.out]] fbb_garbled.sp 0.3
    }
}
t::check "fbb parse: a value the deck did not print fails" {
    t::must_fail {fbb_short.sp printed no value bd.300} {
        sizing::fbb::parse [sizing::slurp [file join $fx fbb_short.out]] fbb_short.sp 0.3
    }
}
t::check "fbb collect: a missing deck fails, naming it" {
    set out [dict create tt_27_vin3p3_coarse [sizing::slurp [file join $fx fbb_short.out]]]
    t::must_fail {no output of deck ff_125_vin3p3_coarse} {
        sizing::fbb::collect {{ff_125_vin3p3_coarse ff_125 3.3 0.3}} $out
    }
}
t::check "fbb csv: a row with a word for a number fails" {
    set f [file join $t::root build test fbb_word.csv]
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts $fh "corner,vin_v,bias_mv,total_int_na,total_end_na,base_int_na,base_end_na\ntt_27,3.3,300,low,1,1,1"
    close $fh
    t::must_fail {fbb_word.csv line 2: total_int_na 'low' is not a number} { sizing::fbb::read_csv $f }
}

#---------------------------------------------------------------
# Junction geometry
#---------------------------------------------------------------
t::check "fbb geometry: interior and end fingers, the source found by its net" {
    set g [sizing::fbb::geometry [file join $fx fbb_four.spice]]
    t::expect_equal [dict get $g interior] {1.4 10.28 1.4 10.28} "interior"
    t::expect_equal [dict get $g end] {1.4 10.28 2.65 20.53} "end"
    t::expect_equal [sizing::fbb::total 4 1.0 2.0] 6.0 "total of 4"
}
t::check "fbb geometry: a zero source area fails (R20)" {
    t::must_fail {line 7: no positive as} { sizing::fbb::geometry [file join $fx fbb_zero_area.spice] }
}
t::check "fbb geometry: a missing netlist fails" {
    t::must_fail {no extracted netlist} { sizing::fbb::geometry [file join $fx no_such.spice] }
}

#---------------------------------------------------------------
# Committed table
#---------------------------------------------------------------
t::check "fbb table: the largest bias falls as the array grows" {
    set b16 [sizing::fbb::max_bias 16]
    set b32 [sizing::fbb::max_bias 32]
    set b64 [sizing::fbb::max_bias 64]
    if {!($b16 >= $b32 && $b32 >= $b64 && $b64 > 0.1 && $b16 < 0.7)} { error "biases $b16 $b32 $b64 V" }
    set h [sizing::fbb::hold 32 20]
    t::expect_equal [format %.3f [expr {[dict get $h high_v] - [dict get $h low_v]}]] 0.040 "hold span"
}

#---------------------------------------------------------------
# One run against the diode equation
#---------------------------------------------------------------
# BSIM4 with permod 1 takes the gate edge off the perimeter; tnom is 30 C.
t::check "fbb junction: tt_27 at 500 mV within 1% of jss, jsws, njs and xtis" {
    set g [sizing::fbb::geometry [file join $fx fbb_four.spice]]
    set corner [lsearch -inline -index 0 [sizing::corners] tt_27]
    set text [sizing::fbb::deck $corner 3.3 {0.0 0.5} $g]
    set out [sizing::run_all [list [list hand $text]] [file join $t::root build test fbb_hand] 1]
    set ibs [dict get [sizing::fbb::parse [dict get $out hand] hand.sp {0.0 0.5}] 0.5 jsi]

    set k 8.617333262e-5
    set t [expr {300.15}]
    set tn [expr {303.15}]
    set eg0 [expr {1.16 - 7.02e-4 * $tn * $tn / ($tn + 1108)}]
    set eg  [expr {1.16 - 7.02e-4 * $t * $t / ($t + 1108)}]
    set scale [expr {exp(($eg0 / ($k * $tn) - $eg / ($k * $t) + 10 * log($t / $tn)) / 1.3632)}]
    set isat [expr {(1.4e-12 * 2.1483e-5 + (10.28e-6 - 10e-6) * 4.02e-12) * $scale}]
    set hand [expr {$isat * (exp(0.5 / (1.3632 * $k * $t)) - 1)}]
    if {abs($ibs / $hand - 1) > 0.01} { error "model [format %.5g $ibs] A, hand [format %.5g $hand] A" }
}
