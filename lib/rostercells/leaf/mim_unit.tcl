#---------------------------------------------------------------
# mim_unit.tcl --- one cap_mim_m3_1 plate, drawn by hand
#---------------------------------------------------------------
# The bottom plate's access strip, left of the plate, is sized for the
# plate as a Miller capacitor. Its current is C dV/dt, microamps in normal
# operation (1.82 pF at 1 V/us is 1.8 uA). No node of the LDO is driven by
# more than its load current, so IMAX (10 mA) bounds it. That current is
# judged by the kit's met3 RMS limit, 14.9 mA/um at Tj 90 C (technology
# LEF), with the library's margin of 2 for 125 C: 1.345 um.

namespace eval rostercells::mim {
    variable i_plate_ma    10.0
    variable j_met3_rms    14.9
    variable margin        2.0
}

# Access strip width, nm, on the grid
proc rostercells::mim::access_width {} {
    variable i_plate_ma
    variable j_met3_rms
    variable margin
    set g [rostercells::rule grid]
    set nm [expr {1000.0 * $i_plate_ma * $margin / $j_met3_rms}]
    return [expr {int(ceil($nm / $g)) * $g}]
}

# Arguments checked; geometry in nm
#   mimcc    inset capm.4 - via3.4: Magic writes via3 cuts via3.4 inside it
#   met4     the mimcc field grown by met4.3 - via3.4
#   met3     the plate grown by capm.3, and on the left out to the access
#            strip's width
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
    set access [mim::access_width]
    return [dict create name $name w $w l $l cc $cc m4 $m4 m3 $m3 access $access \
        x0 [expr {-$access}] y0 [expr {-$m3}] \
        x1 [expr {$w + $m3}] y1 [expr {$l + $m3}]]
}

proc rostercells::mim_unit {args} {
    set g [mim_unit_geometry {*}$args]
    dict with g {}
    begin $name

    # Bottom plate and access strip; mimcap replaces met3 on its plane; the
    # contact field last, so that nothing painted later covers it
    rect met3 $x0 $y0 $x1 $y1
    rect mimcap 0 0 $w $l
    rect met4 $m4 $m4 [expr {$w - $m4}] [expr {$l - $m4}]
    rect mimcc $cc $cc [expr {$w - $cc}] [expr {$l - $cc}]

    # Ports. The bottom plate has the larger parasitic to the substrate, so
    # it goes to the low-impedance node. LVS takes a MIM's top plate first.
    pin HIZ 1 met4 $m4 $m4 [expr {$w - $m4}] [expr {$l - $m4}]
    pin LOZ 2 met3 $x0 $y0 0 $y1
    finish $name
    return $name
}
