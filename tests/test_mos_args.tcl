# Bad input to pass_finger, nmos_unit and pmos_unit: each case just past its limit stops with an
# error that names the argument and the limit, and writes no .mag; the value
# at the limit draws the cell. All cases run in one Magic session.

# id proc arguments expectation (ok, or a pattern the error must match)
set cases {
    pf_w_min_ok      pass_finger {0.42}            ok
    pf_w_below       pass_finger {0.415}           {W = 0.415 um is below the minimum 0.42 um}
    pf_w_max_ok      pass_finger {100}             ok
    pf_w_above       pass_finger {100.005}         {W = 100.005 um is above the maximum 100 um}
    pf_w_offgrid     pass_finger {10.002}          {W = 10.002 um is off the 0.005 um grid}
    pf_w_nan         pass_finger {ten}             {W = 'ten' is not a number}
    pf_w_missing     pass_finger {}                {W missing}
    pf_name_bad      pass_finger {10 9bad}         {name = '9bad' is not a cell name}
    nu_ok            nmos_unit   {2 1 2}           ok
    nu_w_below       nmos_unit   {0.415 1 2}       {W = 0.415 um is below the minimum 0.42 um}
    nu_l_min_ok      nmos_unit   {2 0.5 2}         ok
    nu_l_below       nmos_unit   {2 0.495 2}       {L = 0.495 um is below the minimum 0.5 um}
    nu_l_above       nmos_unit   {2 20.005 2}      {L = 20.005 um is above the maximum 20 um}
    nu_l_offgrid     nmos_unit   {2 1.0025 2}      {L = 1.0025 um is off the 0.005 um grid}
    nu_nf_min_ok     nmos_unit   {2 1 1}           ok
    nu_nf_zero       nmos_unit   {2 1 0}           {NF = 0 is below the minimum 1}
    nu_nf_max_ok     nmos_unit   {0.42 0.5 64}     ok
    nu_nf_above      nmos_unit   {2 1 65}          {NF = 65 is above the maximum 64}
    nu_nf_frac       nmos_unit   {2 1 1.5}         {NF = '1.5' is not a whole number}
    nu_nf_nan        nmos_unit   {2 1 two}         {NF = 'two' is not a whole number}
    nu_missing       nmos_unit   {2 1}             {an argument is missing}
    pu_ok            pmos_unit   {2 1 2}           ok
    pu_w_below       pmos_unit   {0.415 1 2}       {W = 0.415 um is below the minimum 0.42 um}
    pu_w_nan         pmos_unit   {{} 1 2}          {W = '' is not a number}
    pu_l_below       pmos_unit   {2 0.495 2}       {L = 0.495 um is below the minimum 0.5 um}
    pu_nf_zero       pmos_unit   {2 1 0}           {NF = 0 is below the minimum 1}
    pu_missing       pmos_unit   {}                {an argument is missing}
}

t::leaf_args leaf_args $cases
