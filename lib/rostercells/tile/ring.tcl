# ring::around CELL KIND ?SPACING? ?-net NET? ?-unit U? ?-name NAME?
#
# A closed guard ring of guard edge and corner cells around any cell's box,
# written as one cell (default ring_CELL) that holds the guarded cell at its
# own origin and the ring. The edge cell's length U (um, default 2) is the
# ring's unit: each side is rounded up to whole units and the ring is
# centred on the cell. Bottom edges are placed as drawn, top edges mirrored,
# left and right edges turned by 90 and 270 degrees.
#
# KIND p: a p+ substrate tap ring (around n-type groups). KIND n: an n+ tap
# ring whose n-well fills the whole inside, so it ties the well of the p-type
# group it guards.
# SPACING (um) is the gap between the cell's box and the ring's inner edge; the
# least is the kit's spacing that holds whatever lies at the box's edge:
#   p: difftap.20 (760 nm from an n-well tap or p+ diffusion in n-well) less
#      difftap.19/17 (330 nm of well past it) = 430 nm
#   n: difftap.3, MV p+ diffusion to MV n+ tap, 270 nm
# The ring's port is NET (default B: the body the ring ties); the guarded
# cell's ports are labelled again in the new cell, with their indices.

namespace eval rostercells::ring {}

proc rostercells::ring::min_spacing {kind} {
    if {$kind eq "p"} {
        return [expr {760 - [rostercells::rule difftap.19]}]
    }
    return [rostercells::rule difftap.3]
}

# Checks the arguments; returns a dict (lengths in nm). Needs no Magic but
# for the test that the cell exists, given as a list of known cells.
proc rostercells::ring::parse {known args} {
    set cell ring::around
    if {[llength $args] < 2} {
        error "$cell: usage: ring::around CELL KIND ?SPACING? ?-net NET? ?-unit U? ?-name NAME? (CELL or KIND missing)"
    }
    lassign $args target kind
    set rest [lrange $args 2 end]
    if {$target ni $known} {
        error "$cell: CELL = '$target' is no cell that Magic can load"
    }
    rostercells::guard_kind $cell $kind
    set least [min_spacing $kind]
    set spacing $least
    if {[llength $rest] % 2 == 1} {
        set spacing [rostercells::length_nm $cell SPACING [lindex $rest 0] $least [rostercells::rule own.w_max]]
        set rest [lrange $rest 1 end]
    }
    set opts [dict create -net B -unit 2 -name ring_$target]
    foreach {k v} $rest {
        if {![dict exists $opts $k]} {
            error "$cell: option '$k' is not one of -net -unit -name"
        }
        dict set opts $k $v
    }
    set unit [rostercells::length_nm $cell -unit [dict get $opts -unit] \
        [rostercells::guard_min_length] [rostercells::rule own.w_max]]
    set net [dict get $opts -net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "$cell: -net = '$net' is not a net name"
    }
    set name [rostercells::cell_name $cell [dict get $opts -name]]
    return [dict create target $target kind $kind spacing $spacing unit $unit net $net name $name]
}

# Known cells: those in memory and those on Magic's search path.
proc rostercells::ring::known_cells {} {
    set known [cellname list allcells]
    foreach d [list $rostercells::magdir {*}[path search]] {
        foreach f [glob -nocomplain -directory $d *.mag] {
            lappend known [file rootname [file tail $f]]
        }
    }
    return $known
}

proc rostercells::ring::around {args} {
    if {[lsearch -exact [path search] $rostercells::magdir] < 0} {
        addpath $rostercells::magdir
    }
    set p [parse [known_cells] {*}$args]
    dict with p {}
    set g [rostercells::rule grid]
    set t [rostercells::guard_width]

    # The guarded cell's ports, read before anything is drawn.
    set ports [rostercells::ring::ports $target]

    # The edge and corner cells: the library's at 2 um, else one of this unit.
    set edge [expr {$unit == 2000 ? "guard_edge_$kind" : "guard_edge_${kind}_u$unit"}]
    set corner guard_corner_$kind
    set here [rostercells::ring::known_cells]
    if {$edge ni $here} { rostercells::guard_edge $kind [expr {$unit / 1000.0}] $edge }
    if {$corner ni $here} { rostercells::guard_corner $kind $corner }

    # The guarded cell's box.
    load $target
    snap internal
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    foreach v {bx0 by0 bx1 by1} { set $v [expr {[set $v] * $g}] }

    # The inside of the ring, whole units a side, centred on the cell.
    set nx [expr {int(ceil(double($bx1 - $bx0 + 2 * $spacing) / $unit))}]
    set ny [expr {int(ceil(double($by1 - $by0 + 2 * $spacing) / $unit))}]
    set ix0 [expr {$bx0 - $spacing - [rostercells::snap_down [expr {($nx * $unit - ($bx1 - $bx0 + 2 * $spacing)) / 2}]]}]
    set iy0 [expr {$by0 - $spacing - [rostercells::snap_down [expr {($ny * $unit - ($by1 - $by0 + 2 * $spacing)) / 2}]]}]
    set ix1 [expr {$ix0 + $nx * $unit}]
    set iy1 [expr {$iy0 + $ny * $unit}]

    rostercells::begin $name
    rostercells::place $target {} 0 0
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$ix0 + $i * $unit}]
        rostercells::place $edge {} $x [expr {$iy0 - $t}]
        rostercells::place $edge v $x [expr {$iy1 + $t}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        rostercells::place $edge 90 [expr {$ix0 - $t}] [expr {$iy0 + ($j + 1) * $unit}]
        rostercells::place $edge 270 [expr {$ix1 + $t}] [expr {$iy0 + $j * $unit}]
    }
    rostercells::place $corner {} [expr {$ix0 - $t}] [expr {$iy0 - $t}]
    rostercells::place $corner {} $ix1 [expr {$iy0 - $t}]
    rostercells::place $corner {} [expr {$ix0 - $t}] $iy1
    rostercells::place $corner {} $ix1 $iy1
    if {$kind eq "n"} {
        # One n-well over the ring and everything inside it.
        set nw [rostercells::rule difftap.19]
        rostercells::rect nwell [expr {$ix0 - $t - $nw}] [expr {$iy0 - $t - $nw}] \
            [expr {$ix1 + $t + $nw}] [expr {$iy1 + $t + $nw}]
    }

    # Ports: the guarded cell's again, then the ring's own net.
    set last 0
    foreach pt $ports {
        lassign $pt text index layer x0 y0 x1 y1
        rostercells::pin $text $index $layer $x0 $y0 $x1 $y1
        set last [expr {max($last, $index)}]
    }
    if {$net ni [lmap pt $ports {lindex $pt 0}]} {
        rostercells::pin $net [expr {$last + 1}] met1 [expr {$ix0 - $t}] [expr {$iy0 - $t}] $ix0 $iy0
    }
    rostercells::finish $name
    return $name
}

# ports CELL: {text index layer x0 y0 x1 y1} (nm) of each port label in the
# saved .mag of CELL: where this session wrote it, else the first of magdir
# and Magic's search path that holds it.
proc rostercells::ring::ports {cell} {
    set dirs {}
    if {[info exists rostercells::saved_in($cell)]} { lappend dirs $rostercells::saved_in($cell) }
    lappend dirs $rostercells::magdir {*}[path search]
    set path ""
    foreach d $dirs {
        if {[file readable [file join $d $cell.mag]]} {
            set path [file join $d $cell.mag]
            break
        }
    }
    if {$path eq ""} { error "ring::around: no saved .mag of $cell to read its ports from" }
    set m [rostercells::mag::read $path]
    set out {}
    foreach l [dict get $m labels] {
        if {[dict get $l port] eq ""} continue
        lappend out [list [dict get $l text] [dict get $l port] [magic_layer [dict get $l layer]] {*}[dict get $l rect]]
    }
    return $out
}

# The .mag file names metal layers metal1, metal2 ...; paint takes them too,
# but the label layer must name the type exactly.
proc rostercells::ring::magic_layer {layer} {
    return $layer
}
