# Wires and via stacks shared by the tilers. Lengths in nm.
namespace eval rostercells::wire {
    # Magic's via1 type is the cut with its met1/met2 enclosure: 150 nm cut
    # (via.1a) plus via.4a each side; cuts 170 nm apart (via.2).
    variable via1_size [expr {[rostercells::rule via.1a] + 2 * [rostercells::rule via.4a]}]
    variable via1_pitch [expr {[rostercells::rule via.1a] + [rostercells::rule via.2]}]
    # Magic's via2 type: the 200 nm cut (via2.1a) with via2.4 each side.
    variable via2_size [expr {[rostercells::rule via2.1a] + 2 * [rostercells::rule via2.4]}]
}

# via1_at X Y / via2_at X Y: one via box centred on X Y (nm).
proc rostercells::wire::via1_at {x y} {
    variable via1_size
    set h [expr {$via1_size / 2}]
    rostercells::rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc rostercells::wire::via2_at {x y} {
    variable via2_size
    set h [expr {$via2_size / 2}]
    rostercells::rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1_grid X0 Y0 X1 Y1: as many via1 as fit in the box, in a centred grid;
# returns the count. At least one must fit.
proc rostercells::wire::via1_grid {x0 y0 x1 y1} {
    variable via1_size
    variable via1_pitch
    set xs [rostercells::contacts $x0 $x1 $via1_size [expr {$via1_pitch - $via1_size}]]
    set ys [rostercells::contacts $y0 $y1 $via1_size [expr {$via1_pitch - $via1_size}]]
    foreach x $xs {
        foreach y $ys {
            rostercells::rect via1 $x $y [expr {$x + $via1_size}] [expr {$y + $via1_size}]
        }
    }
    return [expr {[llength $xs] * [llength $ys]}]
}
