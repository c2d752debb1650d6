# Bad input to xres_segment: each case just past its limit stops with an
# error that names the argument and the limit, and writes no .mag; the value
# at each limit draws the cell. All cases run in one Magic session.

# id proc arguments expectation (ok, or text the error must contain)
set cases {
    xr_ok            xres_segment {0.69 95}           ok
    xr_w0p35_ok      xres_segment {0.35 1}            ok
    xr_w1p41_ok      xres_segment {1.41 1}            ok
    xr_w2p85_ok      xres_segment {2.85 1}            ok
    xr_w5p73_ok      xres_segment {5.73 1}            ok
    xr_w_below       xres_segment {0.345 1}           {W = 0.345 um is not a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)}
    xr_w_between     xres_segment {0.695 1}           {W = 0.695 um is not a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)}
    xr_w_above       xres_segment {5.735 1}           {W = 5.735 um is not a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um)}
    xr_w_offgrid     xres_segment {0.6902 1}          {W = 0.6902 um is not a kit width}
    xr_w_nan         xres_segment {wide 1}            {W = 'wide' is not a number}
    xr_w_empty       xres_segment {{} 1}              {W = '' is not a number}
    xr_l_min_ok      xres_segment {0.35 0.51}         ok
    xr_l_below       xres_segment {0.35 0.505}        {L = 0.505 um is below the minimum 0.51 um}
    xr_l_kit_min     xres_segment {0.69 0.5}          {L = 0.5 um is below the minimum 0.51 um}
    xr_l_max_ok      xres_segment {0.69 200}          ok
    xr_l_above       xres_segment {0.69 200.005}      {L = 200.005 um is above the maximum 200 um}
    xr_l_offgrid     xres_segment {0.69 95.002}       {L = 95.002 um is off the 0.005 um grid}
    xr_l_nan         xres_segment {0.69 long}         {L = 'long' is not a number}
    xr_missing_l     xres_segment {0.69}              {an argument is missing}
    xr_missing_all   xres_segment {}                  {an argument is missing}
    xr_extra         xres_segment {0.69 95 a b}       {an argument is missing or extra}
    xr_name_ok       xres_segment {0.69 95 seg_a1}    ok
    xr_name_bad      xres_segment {0.69 95 9seg}      {name = '9seg' is not a cell name}
    xr_name_dash     xres_segment {0.69 95 seg-a}     {name = 'seg-a' is not a cell name}
}

t::leaf_args xres_args $cases

# The pitch helper: the next segment's tap poly.9 (0.48 um) off this
# resistor, the tap 0.41 um wide (arithmetic only; DRC is signoff's).
t::check "xres_segment_pitch 0.69" {
    source [file join $t::root lib rostercells rules.tcl]
    source [file join $t::root lib rostercells draw.tcl]
    source [file join $t::root lib rostercells leaf xres_segment.tcl]
    t::expect_equal [rostercells::xres_segment_pitch 0.69] 2060 "pitch (nm)"
    t::expect_equal [rostercells::xres_segment_pitch 5.73] 7100 "pitch (nm)"
}
