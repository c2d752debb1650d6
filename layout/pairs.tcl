#---------------------------------------------------------------
# pairs.tcl --- library cells placed box to box, for signoff
#---------------------------------------------------------------
# Every kind beside every kind, itself too, side by side (h: the second to
# the right) and stacked (v: the second above), abutment box on abutment
# box with the lower or left edges lined up.

namespace eval rostercells::pairs {
    # One cell of each kind, and its port on the substrate. The 20 um
    # xres_segment has the edges of the 95 um one at a fifth of the area
    # that signoff's DRC runs over.
    # cell                substrate port
    variable kinds {
        pass_finger         {}
        nmos_unit           B
        pmos_unit           {}
        mim_unit            {}
        xres_segment_l20    SUB
        ring_pmos_unit      {}
        passarray_16        VSS
        mirror_n1x1         B
        centroid_n2x2       B
        ladder_10           SUB
    }

    # Turns the tilers use, side by side: the pass array mirrors every
    # other finger left to right, the ladder stands every other segment
    # upside down
    # cell              tag  first  second
    variable turns {
        pass_finger         rr   {}     h
        pass_finger         ll   h      {}
        xres_segment_l20    ud   {}     v
    }

    # Magic's orientations: a b d e of the transform
    variable orient {
        {}  {1 0 0 1}
        h   {-1 0 0 1}
        v   {1 0 0 -1}
    }

    # Generator, and the cells' own schematics
    variable script   layout/pairs.tcl
    variable cells    cells
}

# Transform of a cell turned by ORIENT with its origin at X Y
proc rostercells::pairs::transform {turn x y} {
    variable orient
    lassign [dict get $orient $turn] a b d e
    return [list $a $b $x $d $e $y]
}

# Port names of a cell's frame in index order
proc rostercells::pairs::ports_in_order {frame} {
    set order {}
    dict for {name labels} [dict get $frame ports] {
        lappend order [list [lindex $labels 0 0] $name]
    }
    return [lmap p [lsort -integer -index 0 $order] {lindex $p 1}]
}

# Ports of CELL's .subckt line in cells/CELL.spice
proc rostercells::pairs::subckt_ports {cell} {
    variable cells
    set path [file join $cells $cell.spice]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> found ports] && $found eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "pairs: $path has no .subckt $cell"
}

# Net in the pair of port PORT of the cell at SIDE (A or B)
proc rostercells::pairs::net {side cell port} {
    variable kinds
    if {$port eq [dict get $kinds $cell]} { return SUB }
    return ${side}_$port
}

# One pair cell, and its schematic in OUT; returns the cell's name
proc rostercells::pairs::build {out a b dir {tag {}} {turna {}} {turnb {}}} {
    variable kinds
    variable script
    set name pair_${a}_${b}_$dir[expr {$tag eq "" ? "" : "_$tag"}]

    # B's origin: its turned box against A's
    set frames [dict create A [rostercells::cell_frame $a] B [rostercells::cell_frame $b]]
    foreach side {A B} {
        if {![llength [dict get $frames $side box]]} {
            error "pairs: [dict get $frames $side path] has no abutment box (FIXED_BBOX)"
        }
    }
    lassign [rostercells::mag::apply [transform $turna 0 0] [dict get $frames A box]] ax0 ay0 ax1 ay1
    lassign [rostercells::mag::apply [transform $turnb 0 0] [dict get $frames B box]] bx0 by0 bx1 by1
    if {$dir eq "h"} {
        set x [expr {$ax1 - $bx0}]
        set y [expr {$ay0 - $by0}]
    } else {
        set x [expr {$ax0 - $bx0}]
        set y [expr {$ay1 - $by0}]
    }
    set placed [list A $a [transform $turna 0 0] B $b [transform $turnb $x $y]]

    rostercells::begin $name
    foreach {side cell t} $placed {
        rostercells::place $cell [expr {$side eq "A" ? $turna : $turnb}] [lindex $t 2] [lindex $t 5]
    }

    # Ports: A's, then B's, then SUB
    set index 0
    set order {}
    foreach {side cell t} $placed {
        set frame [dict get $frames $side]
        foreach port [ports_in_order $frame] {
            set pin [net $side $cell $port]
            if {$pin eq "SUB"} continue
            incr index
            lappend order $pin
            foreach l [dict get $frame ports $port] {
                lassign $l - layer
                rostercells::pin $pin $index $layer {*}[rostercells::mag::apply $t [lrange $l 2 end]]
            }
        }
    }
    set sub 0
    foreach {side cell t} $placed {
        set port [dict get $kinds $cell]
        if {$port eq ""} continue
        if {!$sub} {
            set sub [incr index]
            lappend order SUB
        }
        foreach l [dict get $frames $side ports $port] {
            lassign $l - layer
            rostercells::pin SUB $sub $layer {*}[rostercells::mag::apply $t [lrange $l 2 end]]
        }
    }
    rostercells::finish $name

    # Magic placed them as meant
    set saved {}
    foreach {cell t} [dict get [rostercells::cell_frame $name] subcells] { lappend saved [list $cell $t] }
    if {[lsort $saved] ne [lsort [list [list $a [lindex $placed 2]] [list $b [lindex $placed 5]]]]} {
        error "pairs: $name holds {$saved}, not the placement meant"
    }

    # Schematic
    set lines {}
    foreach {side cell t} $placed {
        set nets [lmap port [subckt_ports $cell] {net $side $cell $port}]
        lappend lines "X$side [join $nets] $cell"
    }
    set about "$a with $b [expr {$dir eq "h" ? "to its right" : "above it"}],"
    append about " abutment box on abutment box"
    foreach {which turn} [list first $turna second $turnb] {
        if {$turn ne ""} {
            append about ", the $which [expr {$turn eq "h" ? "mirrored left to right" : "upside down"}]"
        }
    }
    append about ". The substrate is one net, SUB, and every other port stays apart."
    set path [file join $out $name.spice]
    set fh [open $path.part w]
    puts $fh "*---------------------------------------------------------------"
    puts $fh "* $name.spice --- generated by $script"
    puts $fh "*---------------------------------------------------------------"
    set line "*"
    foreach word [split $about] {
        if {[string length "$line $word"] > 76} {
            puts $fh $line
            set line "*"
        }
        append line " $word"
    }
    puts $fh $line
    puts $fh ".subckt $name [join $order]"
    foreach line $lines { puts $fh $line }
    puts $fh ".ends"
    close $fh
    file rename -force $path.part $path
    return $name
}

# Every pair; schematics into OUT, the list for signoff into TOML
proc rostercells::pairs::run {out toml} {
    variable kinds
    variable turns
    variable script
    set names {}
    set list [dict keys $kinds]
    for {set i 0} {$i < [llength $list]} {incr i} {
        for {set j $i} {$j < [llength $list]} {incr j} {
            foreach dir {h v} {
                lappend names [build $out [lindex $list $i] [lindex $list $j] $dir]
            }
        }
    }
    foreach {cell tag turna turnb} $turns {
        lappend names [build $out $cell $cell h $tag $turna $turnb]
    }

    # Pairs no longer listed
    foreach old [concat [glob -nocomplain -directory $out pair_*.spice] \
        [glob -nocomplain -directory $rostercells::magdir pair_*.mag]] {
        if {[file rootname [file tail $old]] ni $names} { file delete $old }
    }

    # List for signoff
    set fh [open $toml.part w]
    puts $fh "# pairs.toml --- generated by $script"
    puts $fh "# Library cells placed abutment box on abutment box, included by"
    puts $fh "# signoff/library.toml so that drc, lvs and pex judge every pair."
    foreach name $names {
        puts $fh ""
        puts $fh "\[\[cell\]\]"
        puts $fh "name = \"$name\""
    }
    close $fh
    file rename -force $toml.part $toml
    return $names
}
