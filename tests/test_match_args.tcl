#---------------------------------------------------------------
# test_match_args.tcl --- mirror and centroid tilers' argument limits
#---------------------------------------------------------------
# A refused call names the argument and its limit and writes no .mag; a
# call at the limit draws the cell.

lappend auto_path [file join $t::root lib]
package require rostercells

# Mirror rows
foreach {k want} {1 {A B} 2 {B A B} 3 {B A B B} 4 {B B A B B}} {
    t::check "mirror order 1:$k" {
        t::expect_equal [rostercells::mirror::order $k] $want "row"
    }
}
# Centroid rows and names
t::check "centroid default rows" {
    set p [rostercells::centroid::parse n {2 1 2}]
    t::expect_equal [dict get $p rows] {AB BA} "rows"
    t::expect_equal [dict get $p name] centroid_n2x2 "name"
}
t::check "centroid 4x4 name" {
    set p [rostercells::centroid::parse p {2 1 2} ABBA BAAB ABBA BAAB]
    t::expect_equal [dict get $p name] centroid_p4x4 "name"
}

# Bus slots: A and B trade places from row to row
t::check "centroid bus slots, rows 1 and 2" {
    t::expect_equal [rostercells::centroid::row_buses 1] {GA GB S DB DA} "row 1"
    t::expect_equal [rostercells::centroid::row_buses 2] {GB GA S DA DB} "row 2"
}

# id proc arguments expectation (ok, or a text the error must contain)
t::leaf_args match_args {
    mi_ok            mirror::interdigitated {n {4 4 2} 4}             ok
    mi_missing       mirror::interdigitated {n {2 1 2}}               {an argument is missing}
    mi_kind          mirror::interdigitated {q {2 1 2} 2}             {KIND = 'q' is not a device kind (n or p)}
    mi_ratio_min_ok  mirror::interdigitated {n {2 1 2} 1 mi_r1}       ok
    mi_ratio_zero    mirror::interdigitated {n {2 1 2} 0}             {RATIO = 0 is below the minimum 1}
    mi_ratio_max_ok  mirror::interdigitated {n {0.42 0.5 1} 16 mi_r16} ok
    mi_ratio_above   mirror::interdigitated {n {2 1 2} 17}            {RATIO = 17 is above the maximum 16}
    mi_ratio_frac    mirror::interdigitated {n {2 1 2} 1.5}           {RATIO = '1.5' is not a whole number}
    mi_ratio_colon   mirror::interdigitated {n {2 1 2} 1:4}           {RATIO = '1:4' is not a whole number}
    mi_w_min_ok      mirror::interdigitated {p {0.42 1 2} 2 mi_w}     ok
    mi_w_below       mirror::interdigitated {p {0.415 1 2} 2}         {UNITS W = 0.415 um is below the minimum 0.42 um}
    mi_l_min_ok      mirror::interdigitated {n {2 0.5 2} 2 mi_l}      ok
    mi_l_below       mirror::interdigitated {n {2 0.495 2} 2}         {UNITS L = 0.495 um is below the minimum 0.5 um}
    mi_l_max_ok      mirror::interdigitated {n {0.42 20 1} 1 mi_lmax} ok
    mi_l_above       mirror::interdigitated {n {2 20.005 1} 1}        {UNITS L = 20.005 um is above the maximum 20 um}
    mi_l_offgrid     mirror::interdigitated {n {2 1.0025 1} 1}        {UNITS L = 1.0025 um is off the 0.005 um grid}
    mi_nf_min_ok     mirror::interdigitated {n {2 1 1} 2 mi_nf1}      ok
    mi_nf_zero       mirror::interdigitated {n {2 1 0} 2}             {UNITS NF = 0 is below the minimum 1}
    mi_nf_max_ok     mirror::interdigitated {p {0.42 0.5 64} 1 mi_nfmax} ok
    mi_nf_above      mirror::interdigitated {n {2 1 65} 2}            {UNITS NF = 65 is above the maximum 64}
    mi_units_short   mirror::interdigitated {n {2 1} 2}               {UNITS = '2 1' is not the unit's W L NF}
    mi_name_bad      mirror::interdigitated {n {2 1 2} 2 9bad}        {name = '9bad' is not a cell name}
    ce_ok            centroid::pair {n {2 1 2}}                       ok
    ce_missing       centroid::pair {n}                               {KIND or UNITS missing}
    ce_kind          centroid::pair {x {2 1 2}}                       {KIND = 'x' is not a device kind (n or p)}
    ce_w_below       centroid::pair {n {0.415 1 2}}                   {UNITS W = 0.415 um is below the minimum 0.42 um}
    ce_l_below       centroid::pair {p {2 0.495 2}}                   {UNITS L = 0.495 um is below the minimum 0.5 um}
    ce_nf_zero       centroid::pair {n {2 1 0}}                       {UNITS NF = 0 is below the minimum 1}
    ce_units_nan     centroid::pair {n {two 1 2}}                     {UNITS W = 'two' is not a number}
    ce_row_min_ok    centroid::pair {n {2 1 2} ABBA -name ce_abba}    ok
    ce_one_a_side    centroid::pair {n {2 1 2} AB}                    {ROWS: 1 unit a side is below the minimum 2 for a common centroid}
    ce_counts        centroid::pair {n {2 1 2} AAB BBB}               {ROWS: 2 A units and 4 B units; a pair needs as many of each}
    ce_centroid      centroid::pair {n {2 1 2} AAB BBA}               {ROWS: A and B do not share one centroid}
    ce_letters       centroid::pair {n {2 1 2} AC CA}                 {ROWS: row 1 'AC' is not a string of A and B}
    ce_ragged        centroid::pair {n {2 1 2} AB BAAB}               {ROWS: row 2 'BAAB' has 4 units, row 1 has 2}
    ce_upright_ok    centroid::pair {n {2 1 2} AA BB BB AA -name ce_up} ok
    ce_upright       centroid::pair {n {2 1 2} AAAB BBBB BAAA}        {ROWS: the upright rows (1st, 3rd, ... from the bottom) hold 6 A and 2 B units}
    ce_44_ok         centroid::pair {p {2 1 1} ABBA BAAB ABBA BAAB}   ok
    ce_rows_max_ok   centroid::pair {n {0.42 0.5 1} AB BA AB BA AB BA AB BA -name ce_r8} ok
    ce_rows_above    centroid::pair {n {0.42 0.5 1} AB BA AB BA AB BA AB BA AB} {ROWS: 9 rows is above the maximum 8}
    ce_cols_max_ok   centroid::pair {n {0.42 0.5 1} ABBAABBAABBAABBA -name ce_c16} ok
    ce_cols_above    centroid::pair {n {0.42 0.5 1} ABBAABBAABBAABBAA} {ROWS: 17 units a row is above the maximum 16}
    ce_name_bad      centroid::pair {n {2 1 2} -name 9x}              {name = '9x' is not a cell name}
    ce_name_first    centroid::pair {n {2 1 2} -name x AB BA}         {-name takes one value and comes last}
}
