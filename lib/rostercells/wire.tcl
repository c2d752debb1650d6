# Wires and via stacks shared by the tilers. Lengths in nm.
namespace eval rostercells::wire {
    # Magic's via1 type is the cut with its met1/met2 enclosure: 150 nm cut
    # (via.1a) plus via.4a each side; cuts 170 nm apart (via.2).
    variable via1_size [expr {[rostercells::rule via.1a] + 2 * [rostercells::rule via.4a]}]
    variable via1_pitch [expr {[rostercells::rule via.1a] + [rostercells::rule via.2]}]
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
