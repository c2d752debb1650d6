# Bad input to the ladder tiler: just past each limit an error that names
# the argument and the limit, and no .mag; the value at each limit draws the
# ladder. All cases run in one Magic session. Small segments (W 0.35 um,
# L 0.51 um) keep the session short where the size is not the case.

# id proc arguments expectation (ok, or text the error must contain)
set cases {
    lad_default       ladder::divider {5 2}                        ok
    lad_n_min_ok      ladder::divider {2 1 0.35 0.51 lad_n2}       ok
    lad_n_below       ladder::divider {1 1 0.35 0.51}              {SEGMENTS = 1 is below the minimum 2}
    lad_n_max_ok      ladder::divider {64 {1 63} 0.35 0.51 lad_n64} ok
    lad_n_above       ladder::divider {65 1 0.35 0.51}             {SEGMENTS = 65 is above the maximum 64}
    lad_n_frac        ladder::divider {2.5 1 0.35 0.51}            {SEGMENTS = '2.5' is not a whole number}
    lad_tap_min_ok    ladder::divider {5 1 0.35 0.51 lad_t1}       ok
    lad_tap_zero      ladder::divider {5 0 0.35 0.51}              {TAPS: 0 is below the minimum 1}
    lad_tap_neg       ladder::divider {5 {2 -1} 0.35 0.51}         {TAPS: -1 is below the minimum 1}
    lad_tap_max_ok    ladder::divider {5 4 0.35 0.51 lad_t4}       ok
    lad_tap_top       ladder::divider {5 5 0.35 0.51}              {TAPS: 5 is above the maximum 4 (a tap lies strictly between 0 and SEGMENTS = 5)}
    lad_tap_above     ladder::divider {5 {2 7} 0.35 0.51}          {TAPS: 7 is above the maximum 4}
    lad_tap_frac      ladder::divider {5 2.5 0.35 0.51}            {TAPS: '2.5' is not a whole number of units}
    lad_tap_word      ladder::divider {5 two 0.35 0.51}            {TAPS: 'two' is not a whole number of units}
    lad_tap_twice     ladder::divider {5 {2 3 2} 0.35 0.51}        {TAPS: 2 is listed twice}
    lad_tap_none      ladder::divider {5 {} 0.35 0.51}             {TAPS = '' is no list of unit counts (at least one, each 1 to 4)}
    lad_tap_many_ok   ladder::divider {5 {4 1 2 3} 0.35 0.51 lad_t1234} ok
    lad_w_ok          ladder::divider {2 1 5.73 0.51 lad_w573}     ok
    lad_w_below       ladder::divider {2 1 2.845 0.51}             {W = 2.845 um is not a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)}
    lad_w_above       ladder::divider {2 1 2.855 0.51}             {W = 2.855 um is not a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)}
    lad_w_nan         ladder::divider {2 1 wide 0.51}              {W = 'wide' is not a number}
    lad_l_min_ok      ladder::divider {2 1 0.35 0.51 lad_lmin}     ok
    lad_l_below       ladder::divider {2 1 0.35 0.505}             {L = 0.505 um is below the minimum 0.51 um}
    lad_l_max_ok      ladder::divider {2 1 0.35 1000 lad_lmax}     ok
    lad_l_above       ladder::divider {2 1 0.35 1000.005}          {L = 1000.005 um is above the maximum 1000 um}
    lad_l_offgrid     ladder::divider {2 1 0.35 20.002}            {L = 20.002 um is off the 0.005 um grid}
    lad_l_nan         ladder::divider {2 1 0.35 long}              {L = 'long' is not a number}
    lad_l_seg_ok      ladder::divider {2 1 0.35 200 lad_l200}      ok
    lad_l_split_ok    ladder::divider {2 1 0.35 200.01 lad_l200p01} ok
    lad_l_split_bad   ladder::divider {2 1 0.35 200.005}           {L = 200.005 um does not cut into 2 segments of at most 200 um on the 0.005 um grid (L must be a multiple of 0.01 um)}
    lad_l_split3_bad  ladder::divider {2 1 0.35 420.005}           {L = 420.005 um does not cut into 3 segments}
    lad_missing_taps  ladder::divider {5}                          {SEGMENTS or TAPS missing}
    lad_missing_all   ladder::divider {}                           {SEGMENTS or TAPS missing}
    lad_extra         ladder::divider {5 2 2.85 420 lad_x more}    {SEGMENTS or TAPS missing, or extra arguments}
    lad_name_bad      ladder::divider {5 2 0.35 0.51 9lad}         {name = '9lad' is not a cell name}
}

t::leaf_args ladder_args $cases
