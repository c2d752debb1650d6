#---------------------------------------------------------------
# test_tile_args.tcl --- ring and pass-array tiler arguments
#---------------------------------------------------------------
# Just past each limit: an error naming it, and no .mag. At the limit: drawn.
t::leaf_args tile_args {
    setup_pmos        pmos_unit        {2 1 2}                   ok
    ring_ok           ring::around     {pmos_unit n}             ok
    ring_missing      ring::around     {pmos_unit}               {CELL or KIND missing}
    ring_no_cell      ring::around     {no_such_cell n}          {CELL = 'no_such_cell' is no cell that Magic can load}
    ring_kind         ring::around     {pmos_unit q}             {KIND = 'q' is not a ring kind (p or n)}
    ring_n_sp_ok      ring::around     {pmos_unit n 0.27 -name r_n_sp}   ok
    ring_n_sp_below   ring::around     {pmos_unit n 0.265}       {SPACING = 0.265 um is below the minimum 0.27 um}
    ring_p_sp_ok      ring::around     {pmos_unit p 0.43 -net VSS -name r_p_sp} ok
    ring_p_sp_below   ring::around     {pmos_unit p 0.425}       {SPACING = 0.425 um is below the minimum 0.43 um}
    ring_sp_nan       ring::around     {pmos_unit p wide}        {SPACING = 'wide' is not a number}
    ring_unit_ok      ring::around     {pmos_unit n -unit 0.36 -name r_unit} ok
    ring_unit_below   ring::around     {pmos_unit n -unit 0.355} {-unit = 0.355 um is below the minimum 0.36 um}
    ring_opt_bad      ring::around     {pmos_unit n -width 3}    {option '-width' is not one of -net -unit -name}
    ring_net_bad      ring::around     {pmos_unit n -net 1x}     {-net = '1x' is not a net name}
    pa_ok             passarray::build {12 10}                   ok
    pa_odd            passarray::build {11 10}                   {N = 11 is odd: fingers pair on shared diffusion, so N must be even (2 to 256)}
    pa_strap_short    passarray::build {10 10}                   {N = 10 fingers at 10 mA puts 1.052 mA on a 0.64 um strap, above the 0.896 mA that met2 takes with a margin of 2}
    pa_imax_ok        passarray::build {4 10 pa_small -imax 3.4} ok
    pa_imax_above     passarray::build {4 10 -imax 3.45}         {N = 4 fingers at 3.45 mA puts 0.907 mA on a 0.64 um strap}
    pa_imax_zero      passarray::build {16 10 -imax 0}           {-imax = '0' is not a current above 0 and at most 100 mA}
    pa_bus_ok         passarray::build {64 10 pa_bus -imax 17.75} ok
    pa_bus_short      passarray::build {64 10 -imax 17.8}        {W = 10 um leaves a 5.235 um met3 bus, narrower than the 5.24 um that 17.8 mA needs with a margin of 2}
    pa_bus_w_ok       passarray::build {16 5.42 pa_bus_w}        ok
    pa_bus_w_short    passarray::build {16 5.415}                {W = 5.415 um leaves a 2.94 um met3 bus, narrower than the 2.945 um that 10 mA needs}
    pa_vias_ok        passarray::build {2 1.14 pa_vias -imax 0.24} ok
    pa_vias_short     passarray::build {2 1.14 -imax 0.25}       {W = 1.14 um holds 1 via2 a column, fewer than the 2 that 0.25 mA needs over N = 2 fingers}
    pa_vias_none      passarray::build {2 1.135 -imax 0.1}       {W = 1.135 um holds 0 via2 a column, fewer than the 1 that 0.1 mA needs over N = 2 fingers}
    pa_n_zero         passarray::build {0 10}                    {N = 0 is below the minimum 2}
    pa_n_max_ok       passarray::build {256 1.14 pa_max -imax 0.24} ok
    pa_n_above        passarray::build {257 10}                  {N = 257 is above the maximum 256}
    pa_n_frac         passarray::build {2.5 10}                  {N = '2.5' is not a whole number}
    pa_w_below        passarray::build {64 0.415}                {W = 0.415 um is below the minimum 0.42 um}
    pa_missing        passarray::build {4}                       {N or W missing}
}
