#---------------------------------------------------------------
# test_mim_args.tcl --- mim_unit's argument limits and pins
#---------------------------------------------------------------
# A refused call names the argument and its limit and writes no .mag; a
# call at the limit draws the cell.

# id proc arguments expectation (ok, or a text the error must contain)
set cases {
    mim_ok           mim_unit {10 10}            ok
    mim_w_min_ok     mim_unit {1 10}             ok
    mim_w_below      mim_unit {0.995 10}         {W = 0.995 um is below the minimum 1 um}
    mim_w_max_ok     mim_unit {30 10}            ok
    mim_w_above      mim_unit {30.005 10}        {W = 30.005 um is above the maximum 30 um}
    mim_w_offgrid    mim_unit {10.0025 10}       {W = 10.0025 um is off the 0.005 um grid}
    mim_w_nan        mim_unit {ten 10}           {W = 'ten' is not a number}
    mim_l_min_ok     mim_unit {10 1}             ok
    mim_l_below      mim_unit {10 0.995}         {L = 0.995 um is below the minimum 1 um}
    mim_l_max_ok     mim_unit {10 30}            ok
    mim_l_above      mim_unit {10 30.005}        {L = 30.005 um is above the maximum 30 um}
    mim_l_offgrid    mim_unit {10 10.0025}       {L = 10.0025 um is off the 0.005 um grid}
    mim_l_nan        mim_unit {10 {}}            {L = '' is not a number}
    mim_l_missing    mim_unit {10}               {an argument is missing}
    mim_all_missing  mim_unit {}                 {an argument is missing}
    mim_extra        mim_unit {10 10 mim_x 1}    {an argument is missing or extra}
    mim_name_ok      mim_unit {10 10 mim_x}      ok
    mim_name_bad     mim_unit {10 10 9bad}       {name = '9bad' is not a cell name}
}

t::leaf_args mim_args $cases

# Pins: HIZ on met4 as port 1 (LVS takes a MIM's top plate first), LOZ on
# the met3 access strip as port 2
t::check "mim_args pins: HIZ on metal4 first, LOZ on metal3 second" {
    set f [file join $t::root build test mim_args mim_ok mim_unit.mag]
    set fh [open $f]
    set text [read $fh]
    close $fh
    t::expect_match {rlabel metal4 [-0-9 ]+ HIZ\nport 1 } $text "mim_unit.mag"
    t::expect_match {rlabel metal3 [-0-9 ]+ LOZ\nport 2 } $text "mim_unit.mag"
}

# Access strip width, from IMAX and the met3 RMS limit
t::check "mim_args access strip: 1.345 um of met3 left of the plate" {
    lappend auto_path [file join $t::root lib]
    package require rostercells
    t::expect_equal [rostercells::mim::access_width] 1345 "width (nm)"
    set g [rostercells::mim_unit_geometry 10 10]
    t::expect_equal [dict get $g x0] -1345 "strip's left edge (nm)"
}
