#---------------------------------------------------------------
# ring.tcl --- guard rings around any cell
#---------------------------------------------------------------
# A ring never reaches its net through the well or substrate alone. When the
# net is a port of the guarded cell, each met1 label of that port is
# extended in met1 from both ends to the ring, but only where the guarded
# cell holds no other met1 within met1.2 of the strap. Fewer than two clear
# straps is an error, and nothing is written. A net that is new to the cell
# is the ring's own metal, labelled at two opposite corners.

namespace eval rostercells::ring {
    # Types carrying met1 in a .mag
    variable met1_types {metal1 rmetal1 viali obsmcon via1 obsm1 m1fill}
}

# Least spacing from the guarded cell's box to the ring's inner edge
#   p: difftap.20 (760 nm from an n-well tap or p+ diffusion in n-well) less
#      difftap.19 (330 nm of well past it) = 430 nm
#   n: difftap.3, MV p+ diffusion to MV n+ tap, 270 nm
proc rostercells::ring::min_spacing {kind} {
    if {$kind eq "p"} {
        return [expr {760 - [rostercells::rule difftap.19]}]
    }
    return [rostercells::rule difftap.3]
}

# Argument check in plain Tcl, against the loadable cells KNOWN
proc rostercells::ring::parse {known args} {
    set cell ring::around
    set usage "ring::around CELL KIND ?SPACING? ?-net NET? ?-unit U? ?-name NAME?,\
        where KIND p is a p+ substrate tap ring and n an n+ tap ring whose n-well fills\
        the inside, SPACING is in um from the cell's box to the ring, NET defaults to B,\
        U is the edge length in um (default 2) and NAME defaults to ring_CELL"
    if {[llength $args] < 2} {
        error "$cell: usage: $usage (CELL or KIND missing)"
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

# Cells in memory and on Magic's search path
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
    variable met1_types
    if {[lsearch -exact [path search] $rostercells::magdir] < 0} {
        addpath $rostercells::magdir
    }
    set p [parse [known_cells] {*}$args]
    dict with p {}
    set t [rostercells::guard_width]

    # Guarded cell's drawn box and ports, read before anything is drawn
    set frame [rostercells::cell_frame $target]
    set source [dict get $frame path]
    set ports [dict get $frame ports]
    set own [expr {[dict exists $ports $net] ? [dict get $ports $net] : {}}]
    lassign [dict get $frame drawn] bx0 by0 bx1 by1

    # Inside of the ring: whole units a side, centred on the cell
    set nx [expr {int(ceil(double($bx1 - $bx0 + 2 * $spacing) / $unit))}]
    set ny [expr {int(ceil(double($by1 - $by0 + 2 * $spacing) / $unit))}]
    set ix0 [expr {$bx0 - $spacing - [rostercells::snap_down [expr {($nx * $unit - ($bx1 - $bx0 + 2 * $spacing)) / 2}]]}]
    set iy0 [expr {$by0 - $spacing - [rostercells::snap_down [expr {($ny * $unit - ($by1 - $by0 + 2 * $spacing)) / 2}]]}]
    set ix1 [expr {$ix0 + $nx * $unit}]
    set iy1 [expr {$iy0 + $ny * $unit}]

    # Straps from the guarded port to the ring
    set straps {}
    if {[llength $own]} {
        set dirs [list [file dirname $source] $rostercells::magdir {*}[path search]]
        set obstacles [rostercells::mag::flatten $source $met1_types $dirs]
        set straps [straps $own $obstacles [list $ix0 $iy0 $ix1 $iy1]]
        if {[llength $straps] < 2} {
            error "ring::around: $target has [llength $straps] clear met1 strap[expr {[llength $straps] == 1 ? "" : "s"}] from its port $net to the ring, fewer than 2, and nothing is written"
        }
    }

    # Edge and corner cells: the library's at 2 um, else one of this unit
    set edge [expr {$unit == 2000 ? "guard_edge_$kind" : "guard_edge_${kind}_u$unit"}]
    set corner guard_corner_$kind
    set here [known_cells]
    if {$edge ni $here} { rostercells::guard_edge $kind [expr {$unit / 1000.0}] $edge }
    if {$corner ni $here} { rostercells::guard_corner $kind $corner }

    rostercells::begin $name
    rostercells::place $target {} 0 0

    # Bottom and top edges (top mirrored)
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$ix0 + $i * $unit}]
        rostercells::place $edge {} $x [expr {$iy0 - $t}]
        rostercells::place $edge v $x [expr {$iy1 + $t}]
    }

    # Left and right edges
    for {set j 0} {$j < $ny} {incr j} {
        rostercells::place $edge 90 [expr {$ix0 - $t}] [expr {$iy0 + ($j + 1) * $unit}]
        rostercells::place $edge 270 [expr {$ix1 + $t}] [expr {$iy0 + $j * $unit}]
    }

    # Corners
    rostercells::place $corner {} [expr {$ix0 - $t}] [expr {$iy0 - $t}]
    rostercells::place $corner {} $ix1 [expr {$iy0 - $t}]
    rostercells::place $corner {} [expr {$ix0 - $t}] $iy1
    rostercells::place $corner {} $ix1 $iy1

    # One n-well over the n ring and all it holds
    if {$kind eq "n"} {
        set nw [rostercells::rule difftap.19]
        rostercells::rect nwell [expr {$ix0 - $t - $nw}] [expr {$iy0 - $t - $nw}] \
            [expr {$ix1 + $t + $nw}] [expr {$iy1 + $t + $nw}]
    }

    # Straps
    foreach s $straps {
        rostercells::rect met1 {*}$s
    }

    # Guarded cell's ports again
    set last 0
    dict for {text labels} $ports {
        foreach l $labels {
            lassign $l index layer x0 y0 x1 y1
            rostercells::pin $text $index $layer $x0 $y0 $x1 $y1
            set last [expr {max($last, $index)}]
        }
    }

    # Ring's net on two opposite corners
    set index [expr {[llength $own] ? [lindex $own 0 0] : $last + 1}]
    rostercells::pin $net $index met1 [expr {$ix0 - $t}] [expr {$iy0 - $t}] $ix0 $iy0
    rostercells::pin $net $index met1 $ix1 $iy1 [expr {$ix1 + $t}] [expr {$iy1 + $t}]
    rostercells::finish $name
    return $name
}

# straps LABELS OBSTACLES INNER: met1 rectangles {x0 y0 x1 y1} (nm) running
# from both ends of each met1 label {index layer x0 y0 x1 y1} of LABELS,
# along its length, to the ring's inner edge INNER. Only the straps that
# clear OBSTACLES are returned.
proc rostercells::ring::straps {labels obstacles inner} {
    lassign $inner ix0 iy0 ix1 iy1
    set space [rostercells::rule met1.2]
    set width [rostercells::rule met1.1]
    set out {}
    foreach pt $labels {
        lassign $pt index layer lx0 ly0 lx1 ly1
        if {$layer ne "metal1"} continue
        set tries {}
        if {$lx1 - $lx0 >= $ly1 - $ly0 && $ly1 - $ly0 >= $width} {
            lappend tries [list $ix0 $ly0 $lx0 $ly1] [list $lx1 $ly0 $ix1 $ly1]
        }
        if {$ly1 - $ly0 >= $lx1 - $lx0 && $lx1 - $lx0 >= $width} {
            lappend tries [list $lx0 $iy0 $lx1 $ly0] [list $lx0 $ly1 $lx1 $iy1]
        }
        foreach s $tries {
            lassign $s sx0 sy0 sx1 sy1
            if {$sx1 <= $sx0 || $sy1 <= $sy0} continue
            if {[clear $s [list $lx0 $ly0 $lx1 $ly1] $obstacles $space]} {
                lappend out $s
            }
        }
    }
    return $out
}

# clear STRAP LABEL OBSTACLES SPACE: 1 when every obstacle closer than SPACE
# to STRAP overlaps LABEL or shares an edge with it
proc rostercells::ring::clear {strap label obstacles space} {
    lassign $strap sx0 sy0 sx1 sy1
    lassign $label lx0 ly0 lx1 ly1
    foreach r $obstacles {
        lassign $r x0 y0 x1 y1
        if {$x1 <= $sx0 - $space || $x0 >= $sx1 + $space || $y1 <= $sy0 - $space || $y0 >= $sy1 + $space} continue
        set xin [expr {min($x1, $lx1) - max($x0, $lx0)}]
        set yin [expr {min($y1, $ly1) - max($y0, $ly0)}]
        if {($xin > 0 && $yin >= 0) || ($xin >= 0 && $yin > 0)} continue
        return 0
    }
    return 1
}
