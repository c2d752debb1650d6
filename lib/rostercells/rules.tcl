# Every rule value the drawers use, in nm, named as in the kit's periphery
# rules (sky130 periphery rules; Magic's sky130A.tech quotes the same names).
# Values are for the thick-oxide (g5v0d10v5) devices where the kit has a
# separate MV value.
namespace eval rostercells::rules {
    variable r
    array set r {
        grid          5
        difftap.1     150
        difftap.2     420
        difftap.3     270
        difftap.11    130
        difftap.14    290
        difftap.15a   300
        difftap.15b   370
        difftap.17    330
        difftap.19    330
        poly.1a       150
        poly.2        210
        poly.4        75
        poly.5        55
        poly.7        250
        poly.8        130
        poly.13       500
        licon.1       170
        licon.2       170
        licon.5a      40
        licon.5c      60
        licon.7       120
        licon.8       50
        licon.8a      80
        licon.11      55
        licon.14      190
        licon.9       235
        li.1          170
        li.3          170
        li.5          80
        mcon.1        170
        mcon.2        190
        met1.1        140
        met1.2        140
        met1.4        30
        met1.5        60
        via.1a        150
        via.2         170
        via.4a        55
        via.5a        85
        met2.1        140
        met2.2        140
        nwell.1       840
        nwell.2a      1270
        nwell.8       2000
    }
    # The project's own bounds, not kit rules: they keep a leaf cell a leaf.
    array set r {
        own.w_max      100000
        own.l_max      20000
        own.nf_max     64
    }
}

# rule NAME: the value of one rule in nm; an unknown name is an error.
proc rostercells::rule {name} {
    variable rules::r
    if {![info exists rules::r($name)]} {
        error "rostercells: no rule named '$name' in rules.tcl"
    }
    return $rules::r($name)
}

# mim_unit (cap_mim_m3_1): capm.* and via3.* from the kit's periphery rules as Magic's sky130A.tech quotes them; capm.side_max is no periphery rule but the kit's device generator's wmax and lmax (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults).
array set rostercells::rules::r {
    capm.1        1000
    capm.3        140
    capm.4        140
    capm.side_max 30000
    via3.1        200
    via3.4        60
    met3.1        300
    met4.1        300
    met4.3        65
}

# xres_segment (res_xhigh_po), nm: resistor rules, the kit's widths, least L and drawn-to-model L delta; the project's own L bound.
array set rostercells::rules::r {
    poly.9          480
    licon.1c        2000
    xres.w          {350 690 1410 2850 5730}
    xres.l_min      500
    xres.l_delta    160
    own.xres_l_max  200000
}

# mirror and centroid tilers: via2 and met3 for their buses, as Magic's
# sky130A.tech quotes them (via2.1a, via2.2, via2.4, via2.4a, met3.2, met3.4
# from the kit's periphery rules). own.* are the project's bounds on a tiled
# matched group, not kit rules: they keep a mirror or a pair one block.
array set rostercells::rules::r {
    via2.1a          200
    via2.2           200
    via2.4           40
    via2.4a          85
    met3.2           300
    met3.4           65
    own.ratio_max    16
    own.pair_rows    8
    own.pair_cols    16
}
