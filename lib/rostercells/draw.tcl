#---------------------------------------------------------------
# draw.tcl --- argument checks, and painting in nm
#---------------------------------------------------------------
# The argument checks are plain Tcl, so that tclsh can test them.
namespace eval rostercells {
    # Folder of saved cells
    variable magdir build/mag
}

#---------------------------------------------------------------
# Argument checks
#---------------------------------------------------------------

# length_nm CELL ARG VALUE MIN MAX: VALUE in um, checked to be a number on
# the grid within MIN..MAX nm; returns it in nm. The error names the argument
# and the limit, and nothing has been drawn yet.
proc rostercells::length_nm {cell arg value min max} {
    if {![string is double -strict $value]} {
        error "$cell: $arg = '$value' is not a number (um)"
    }
    set nm [expr {$value * 1000.0}]
    set grid [rule grid]
    set steps [expr {round($nm / $grid)}]
    if {abs($nm - $steps * $grid) > 1e-6} {
        error "$cell: $arg = $value um is off the [format %.3f [expr {$grid / 1000.0}]] um grid"
    }
    set nm [expr {$steps * $grid}]
    if {$nm < $min} {
        error "$cell: $arg = $value um is below the minimum [format %g [expr {$min / 1000.0}]] um"
    }
    if {$nm > $max} {
        error "$cell: $arg = $value um is above the maximum [format %g [expr {$max / 1000.0}]] um"
    }
    return $nm
}

# count CELL ARG VALUE MIN MAX: a whole number within MIN..MAX.
proc rostercells::count {cell arg value min max} {
    if {![string is integer -strict $value]} {
        error "$cell: $arg = '$value' is not a whole number"
    }
    if {$value < $min} {
        error "$cell: $arg = $value is below the minimum $min"
    }
    if {$value > $max} {
        error "$cell: $arg = $value is above the maximum $max"
    }
    return [expr {int($value)}]
}

# cell_name CELL NAME: a Magic cell name of letters, digits and underscores.
proc rostercells::cell_name {cell name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$cell: name = '$name' is not a cell name (a letter, then letters, digits or _)"
    }
    return $name
}

#---------------------------------------------------------------
# Painting (Magic only)
#---------------------------------------------------------------

# begin NAME: a new empty edit cell NAME, never read from disk.
proc rostercells::begin {name} {
    # Leave the cell before deleting an older copy of it from memory.
    load rostercells_scratch
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
    snap internal
    box values 0 0 0 0
}

# rect LAYER X0 Y0 X1 Y1: paints one rectangle given in nm.
proc rostercells::rect {layer x0 y0 x1 y1} {
    set g [rule grid]
    foreach v [list $x0 $y0 $x1 $y1] {
        if {$v % $g != 0} {
            error "rostercells: coordinate $v nm of $layer is off the grid"
        }
    }
    box values [expr {min($x0,$x1) / $g}] [expr {min($y0,$y1) / $g}] \
        [expr {max($x0,$x1) / $g}] [expr {max($y0,$y1) / $g}]
    paint $layer
}

# pin NAME INDEX LAYER X0 Y0 X1 Y1: a port label over a painted rectangle.
proc rostercells::pin {name index layer x0 y0 x1 y1} {
    set g [rule grid]
    box values [expr {$x0 / $g}] [expr {$y0 / $g}] [expr {$x1 / $g}] [expr {$y1 / $g}]
    label $name center $layer
    port make $index
}

# finish NAME: writes magdir/NAME.mag with its abutment box
proc rostercells::finish {name} {
    variable magdir
    variable saved_in
    file mkdir $magdir
    select clear
    save_cell $name
    set saved_in($name) [file normalize $magdir]

    # The box is read back from the saved file. `property` leaves the
    # cell's timestamp stale, and Magic would save it so with an error:
    # the cell is stamped one second on first.
    set g [rule grid]
    property FIXED_BBOX [join [lmap v [needed_box $name] {expr {$v / $g}}]]
    cellname timestamp $name [expr {[cellname timestamp $name] + 1}]
    save_cell $name
}

# `save PATH` renames the cell to PATH: save by bare name from the folder.
proc rostercells::save_cell {name} {
    variable magdir
    set here [pwd]
    cd $magdir
    set failed [catch {save $name} msg]
    cd $here
    if {$failed} { error "rostercells: saving $name: $msg" }
}

# snap_down V: V rounded down to the grid.
proc rostercells::snap_down {v} {
    set g [rule grid]
    return [expr {int(floor(double($v) / $g)) * $g}]
}

# contacts FROM TO SIZE SPACE: lower edges of as many SIZE cuts at pitch
# SIZE+SPACE as fit in FROM..TO, centred on the grid. At least one cut must fit.
proc rostercells::contacts {from to size space} {
    set span [expr {$to - $from}]
    if {$span < $size} {
        error "rostercells: $span nm holds no $size nm cut"
    }
    set pitch [expr {$size + $space}]
    set n [expr {($span - $size) / $pitch + 1}]
    set used [expr {$size + ($n - 1) * $pitch}]
    set start [expr {$from + [snap_down [expr {($span - $used) / 2}]]}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$start + $i * $pitch}]
    }
    return $out
}

# place CELL ORIENT X Y: an instance of CELL whose own origin lands on X Y
# (nm); ORIENT is "" or one of Magic's (90, 180, 270, v, h, ...).
proc rostercells::place {cell orient x y} {
    set g [rule grid]
    box values [expr {$x / $g}] [expr {$y / $g}] [expr {$x / $g}] [expr {$y / $g}]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [expr {$x / $g}] [expr {$y / $g}]
    } else {
        getcell $cell $orient child 0 0 parent [expr {$x / $g}] [expr {$y / $g}]
    }
}

# tap_strip TAP TCON X0 X1 CY0: a body tap strip across X0..X1: contacts
# (TCON) in a row whose lower edge is CY0, li over the row, mcon and a met1
# strip. The tap itself (TAP) is painted by the caller. Cuts sit half a
# spacing in from the ends, so strips that abut keep licon.2 and mcon.2.
# Returns the met1 strip's y0 y1.
proc rostercells::tap_strip {tcon x0 x1 cy0} {
    set cut [rule licon.1]
    set cy1 [expr {$cy0 + $cut}]
    foreach x [contacts [expr {$x0 + [rule licon.2] / 2}] [expr {$x1 - [rule licon.2] / 2}] $cut [rule licon.2]] {
        rect $tcon $x $cy0 [expr {$x + $cut}] $cy1
    }
    rect li $x0 $cy0 $x1 $cy1
    foreach x [contacts [expr {$x0 + [rule mcon.2] / 2}] [expr {$x1 - [rule mcon.2] / 2}] [rule mcon.1] [rule mcon.2]] {
        rect mcon $x $cy0 [expr {$x + $cut}] $cy1
    }
    set by0 [expr {$cy0 - [rule met1.4]}]
    set by1 [expr {$cy1 + [rule met1.4]}]
    rect met1 $x0 $by0 $x1 $by1
    return [list $by0 $by1]
}

# xres_width CELL W: W (um) checked to be one of the kit's res_xhigh_po
# widths; returns it in nm.
proc rostercells::xres_width {cell wa} {
    set widths [rule xres.w]
    set wlist "[join [lmap v [lrange $widths 0 end-1] {format %g [expr {$v / 1000.0}]}] {, }] or [format %g [expr {[lindex $widths end] / 1000.0}]] um"
    if {![string is double -strict $wa]} {
        error "$cell: W = '$wa' is not a number (um); kit widths are $wlist"
    }
    foreach v $widths {
        if {abs($wa * 1000.0 - $v) < 1e-6} { return $v }
    }
    error "$cell: W = $wa um is not a kit width ($wlist)"
}

# tag NM: a length in nm as a part of a cell name: 10000 -> 10, 420 -> 0p42.
proc rostercells::tag {nm} {
    return [string map {. p} [format %g [expr {$nm / 1000.0}]]]
}
