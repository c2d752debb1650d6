#---------------------------------------------------------------
# rules.tcl --- kit rule values and abutment spacings, nm
#---------------------------------------------------------------
# Names are the kit's periphery rules, as Magic's sky130A.tech quotes them.
# Where the kit has a separate MV value, the thick-oxide (g5v0d10v5) one is
# given.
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
    met3.3d          400
    met3.4           65
    own.ratio_max    16
    own.pair_rows    8
    own.pair_cols    16
}

#---------------------------------------------------------------
# Abutment spacings
#---------------------------------------------------------------
# Largest spacing between two layers of different cells, for every pair of
# layer kinds that the library's cells draw (thick oxide only, no deep
# n-well). A rule is named as Magic's sky130A.tech (drc section) quotes it,
# or as the KLayout deck sky130A_mr.drc outputs it where Magic checks no
# such layer or is looser (capm.2b, hvi.2a, nsdm.1, psdm.1, npc.2).
#
# The deck's mask layers are Magic's GDS output, grown past the drawn layer
# and merged across gaps below their spacing, so two drawn shapes clash only
# at that spacing plus both growths: hvi 215 nm past a 410 nm MV tap or
# diffusion outside the n-well (185, then widened to 840 nm), nsdm and psdm
# 125 (110 past a poly resistor), npc 100 past a poly contact. The rpm rows
# add 260 nm: Magic grows a resistor's rpm to rpm.1 (1.27 um) wide, 260 nm a
# side at the narrowest kit width, 0.35 um.
namespace eval rostercells::rules {
    # layer  layer    nm    rule
    variable spacing {
        nwell   nwell   2000  nwell.8
        nwell   ndiff    340  difftap.9
        nwell   ptap     130  difftap.11
        ndiff   ndiff   1130  hvi.2a+2x215
        ndiff   ptap    1130  hvi.2a+2x215
        ptap    ptap    1130  hvi.2a+2x215
        ndiff   ndiff   1070  hvntm.2+2xhvntm.3
        ndiff   pdiff    300  difftap.15a
        ndiff   ntap     630  nsdm.1+2x125
        ntap    ntap     630  nsdm.1+2x125
        pdiff   pdiff    630  psdm.1+2x125
        pdiff   ntap     270  difftap.3
        pdiff   ptap     760  difftap.20+difftap.17,19
        ntap    ptap     760  difftap.20+difftap.17,19
        poly    poly     210  poly.2
        poly    ndiff     75  poly.4
        poly    pdiff     75  poly.4
        poly    ntap      55  poly.5
        poly    ptap      55  poly.5
        pc      pc       470  npc.2+2x100
        pc      ndiff    190  licon.14
        pc      pdiff    235  licon.9+psdm.5a
        pc      licon    170  licon.2
        licon   licon    170  licon.2
        xres    xres     600  psdm.1+2x110
        xres    poly     660  rpm.7+rpm.3+260
        xres    ndiff    845  rpm.3+rpm.9+hvntm.3+260
        xres    ntap     785  rpm.3+rpm.6+nsd.5a+260
        xres    pdiff    615  psdm.1+110+125
        xres    ptap     615  psdm.1+110+125
        li      li       170  li.3
        mcon    mcon     190  mcon.2
        met1    met1     280  met1.3b
        via1    via1      60  via.2-2xvia.4a
        met2    met2     280  met2.3b
        via2    via2     120  via2.2-2xvia2.4
        via2    mimcap   100  capm.8-via2.4
        met3    met3     400  met3.3d
        met3    mimcap  1340  capm.11
        via3    via3      80  via3.2-2xvia3.4
        via3    mimcap    80  capm.5-via3.4
        mimcap  mimcap  1480  capm.2b+2xcapm.3
        mimcc   mimcc     80  via3.2-2xvia3.4
        met4    met4     400  met4.5b
    }

    # Magic type     layers it holds
    variable holds {
        nwell            nwell
        mvndiff          ndiff
        mvnmos           {ndiff poly}
        mvndiffc         {ndiff licon li}
        mvpdiff          pdiff
        mvpmos           {pdiff poly}
        mvpdiffc         {pdiff licon li}
        mvpsubdiff       ptap
        mvpsubdiffcont   {ptap licon li}
        mvnsubdiff       ntap
        mvnsubdiffcont   {ntap licon li}
        poly             poly
        polycont         {poly pc li}
        xpolyres         xres
        xpolycontact     {xres licon li}
        locali           li
        viali            {li mcon met1}
        metal1           met1
        via1             {met1 via1 met2}
        metal2           met2
        via2             {met2 via2 met3}
        metal3           met3
        via3             {met3 via3 met4}
        mimcap           mimcap
        mimcapcontact    {mimcap mimcc met4}
        metal4           met4
    }
}

# Half of the largest spacing of LAYER to any layer of another cell, nm
proc rostercells::half_spacing {layer} {
    set worst -1
    foreach {a b nm rule} $rules::spacing {
        if {$layer eq $a || $layer eq $b} { set worst [expr {max($worst, $nm)}] }
    }
    if {$worst < 0} { error "rostercells: no abutment spacing for layer '$layer' in rules.tcl" }
    return [expr {$worst / 2.0}]
}

# Abutment halo of a Magic paint TYPE, nm
proc rostercells::halo {type} {
    if {![dict exists $rules::holds $type]} {
        error "rostercells: Magic type '$type' has no abutment layers in rules.tcl"
    }
    set worst 0
    foreach layer [dict get $rules::holds $type] {
        set worst [expr {max($worst, [half_spacing $layer])}]
    }
    return $worst
}
