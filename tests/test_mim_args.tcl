# Bad input to mim_unit: each case just past its limit stops with an error
# that names the argument and the limit, and writes no .mag; the value at each
# limit draws the cell. Sides run from capm.1 (1 um) to capm.side_max (30 um).
# All cases run in one Magic session.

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

# The ports of a drawn plate: T (met4) is port 1, B (met3) port 2, as LVS
# wants a MIM's top plate first.
t::check "mim_args ports: T on metal4 first, B on metal3 second" {
    set f [file join $t::root build test mim_args mim_ok mim_unit.mag]
    set fh [open $f]
    set text [read $fh]
    close $fh
    t::expect_match {rlabel metal4 [-0-9 ]+ T\nport 1 } $text "mim_unit.mag"
    t::expect_match {rlabel metal3 [-0-9 ]+ B\nport 2 } $text "mim_unit.mag"
}
