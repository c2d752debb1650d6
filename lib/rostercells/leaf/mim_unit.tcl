# mim_unit: one sky130_fd_pr__cap_mim_m3_1 plate, W (x) by L (y) um.
# Bottom plate on met3, top plate on met4 over one via3 field (Magic's
# mimcc), painted by hand. The met3 runs out to the left of the plate into a
# strip that carries the B label; met4 over the plate carries T.
#
#   mim_unit W L ?NAME?      W, L in um; NAME defaults to mim_unit
#
# Sides run from capm.1 (1 um: the kit's minimum capm width, in Magic's
# sky130A.tech and the KLayout deck sky130A_mr.drc) to capm.side_max (30 um:
# the kit's Magic device generator, wmax and lmax in sky130A.tcl; no
# periphery rule sets a maximum). The model (models_capacitors.spice) sets
# no range of its own.
#
# Layers, from the plate edge (x = 0 is its left side):
#   mimcap   the plate, 0..W by 0..L.
#   mimcc    inset capm.4 - via3.4: Magic writes via3 cuts via3.4 inside
#            it, so the cuts sit capm.4 inside the plate.
#   met4     the mimcc field grown by met4.3 - via3.4, so met4 encloses
#            each cut by met4.3.
#   met3     the plate grown by capm.3, and met3.1 more on the left: the
#            strip that B is labelled on.

namespace eval rostercells {}

# Checks the arguments and returns the geometry as a dict, in nm.
proc rostercells::mim_unit_geometry {args} {
    set cell mim_unit
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "$cell: usage: mim_unit W L ?NAME? (an argument is missing or extra)"
    }
    lassign $args wa la
    set w [length_nm $cell W $wa [rule capm.1] [rule capm.side_max]]
    set l [length_nm $cell L $la [rule capm.1] [rule capm.side_max]]
    set name [cell_name $cell [expr {[llength $args] == 3 ? [lindex $args 2] : $cell}]]
    set cc [expr {[rule capm.4] - [rule via3.4]}]
    set m4 [expr {$cc - ([rule met4.3] - [rule via3.4])}]
    set m3 [rule capm.3]
    return [dict create name $name w $w l $l cc $cc m4 $m4 m3 $m3 \
        x0 [expr {-$m3 - [rule met3.1]}] y0 [expr {-$m3}] \
        x1 [expr {$w + $m3}] y1 [expr {$l + $m3}]]
}

proc rostercells::mim_unit {args} {
    set g [mim_unit_geometry {*}$args]
    dict with g {}
    begin $name

    # Bottom plate and its strip, then the plate (mimcap replaces met3 on
    # its plane), then met4, then the contact field last so that nothing
    # painted later covers it.
    rect met3 $x0 $y0 $x1 $y1
    rect mimcap 0 0 $w $l
    rect met4 $m4 $m4 [expr {$w - $m4}] [expr {$l - $m4}]
    rect mimcc $cc $cc [expr {$w - $cc}] [expr {$l - $cc}]

    # Ports, top plate first (LVS takes a MIM's top plate first).
    pin T 1 met4 $m4 $m4 [expr {$w - $m4}] [expr {$l - $m4}]
    pin B 2 met3 $x0 $y0 0 $y1
    finish $name
    return $name
}
