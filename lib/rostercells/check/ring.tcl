# Ring-continuity check: is a guard ring closed around the cell it guards?
#
# Reads a ringed cell's .mag and the .mag files it uses. The ring is every
# instance placed in the top cell whose cell name begins with guard_, plus
# tap paint in the top cell itself; the guarded cell is every other
# instance. For each tap kind the ring holds (p: p+ taps, n: n+ taps), the
# ring's tap layer is flattened with each instance's transform (rotations,
# mirrors and arrays included), and the check passes only when the centre of
# the guarded cell's box lies in a region of the layer's complement that does
# not reach the outside. The complement is joined across corners too, so two
# pieces that touch only at a corner leave the ring open. It judges geometry,
# not instance counts. An unreadable file, an unparsed line, a missing
# subcell, no ring or nothing guarded is a failure, never a pass.
#
#   tclsh lib/rostercells/check/ring.tcl CELL.mag [SEARCH_DIR ...]
#   tclsh lib/rostercells/check/ring.tcl --all DIR
# prints "pass CELL: ..." or "fail CELL: ..." a cell and exits 0, or 1 on
# any failure. --all checks every .mag in DIR that places a guard_ piece
# directly, and fails when there is none.

source [file join [file dirname [file normalize [info script]]] .. mag.tcl]
namespace eval rostercells::check {}

set rostercells::check::tap_layers {
    p {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
    n {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}
}

# enclosed RECTS CX CY: 1 when the point lies in a region of the complement
# of RECTS that does not reach the outside, else 0; -1 when it lies on RECTS.
proc rostercells::check::enclosed {rects cx cy} {
    set xs {}
    set ys {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    # A margin of one cell all round, so the outside is one region.
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    # Cells (i, j) between grid lines; mark those under a rectangle.
    array set on {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} { set on($i,$j) 1 }
        }
    }
    # The cell that holds the point; a point outside the grid is outside.
    if {$cx <= [lindex $xs 0] || $cx >= [lindex $xs end] || $cy <= [lindex $ys 0] || $cy >= [lindex $ys end]} {
        return 0
    }
    set ci [expr {[lsearch -sorted -real -bisect $xs $cx]}]
    set cj [expr {[lsearch -sorted -real -bisect $ys $cy]}]
    if {[info exists on($ci,$cj)]} { return -1 }
    # Flood the complement from the outside, across edges and corners.
    array set seen {0,0 1}
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        if {$i == $ci && $j == $cj} { return 0 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists seen($a,$b)] || [info exists on($a,$b)]} continue
            set seen($a,$b) 1
            lappend stack [list $a $b]
        }
    }
    return 1
}

# ring CELLMAG DIRS: returns a list of {kind verdict text}; raises an error
# on anything it cannot read.
proc rostercells::check::ring {path dirs} {
    variable tap_layers
    set m [rostercells::mag::read $path]
    set pieces {}
    set guarded {}
    foreach u [dict get $m uses] {
        if {[string match guard_* [dict get $u cell]]} {
            lappend pieces $u
        } else {
            lappend guarded $u
        }
    }
    if {![llength $guarded]} { error "$path: no guarded cell (every instance is a guard piece)" }
    # The guarded cells' box, from each use's box and transform.
    set gx0 {}
    foreach u $guarded {
        if {![llength [dict get $u box]]} { error "$path: instance [dict get $u inst] has no box line" }
        foreach t [rostercells::mag::use_transforms $u] {
            lassign [rostercells::mag::apply $t [dict get $u box]] x0 y0 x1 y1
            if {$gx0 eq ""} {
                lassign [list $x0 $y0 $x1 $y1] gx0 gy0 gx1 gy1
            } else {
                set gx0 [expr {min($gx0,$x0)}]; set gy0 [expr {min($gy0,$y0)}]
                set gx1 [expr {max($gx1,$x1)}]; set gy1 [expr {max($gy1,$y1)}]
            }
        }
    }
    set cx [expr {($gx0 + $gx1) / 2.0}]
    set cy [expr {($gy0 + $gy1) / 2.0}]
    set out {}
    foreach {kind layers} $tap_layers {
        set rects {}
        foreach layer $layers {
            if {[dict exists $m paint $layer]} { lappend rects {*}[dict get $m paint $layer] }
        }
        foreach u $pieces {
            set sub [rostercells::mag::find [dict get $u cell] [dict get $u path] [file dirname $path] $dirs]
            foreach t [rostercells::mag::use_transforms $u] {
                foreach r [rostercells::mag::flatten $sub $layers $dirs] {
                    lappend rects [rostercells::mag::apply $t $r]
                }
            }
        }
        if {![llength $rects]} continue
        set e [enclosed $rects $cx $cy]
        set where "centre ([format %.3f [expr {$cx / 1000.0}]], [format %.3f [expr {$cy / 1000.0}]]) um"
        switch -- $e {
            1  { lappend out [list $kind pass "$kind ring closed around the $where"] }
            0  { lappend out [list $kind fail "$kind ring open: the $where reaches the outside"] }
            -1 { lappend out [list $kind fail "$kind ring lies on the $where"] }
        }
    }
    if {![llength $out]} { error "$path: no ring (no tap in guard pieces or in the top cell)" }
    return $out
}

# check_file PATH DIRS: one line "pass CELL: ..." or "fail CELL: ...", and
# 1 when it passed.
proc rostercells::check::check_file {path dirs} {
    set cell [file rootname [file tail $path]]
    if {[catch {ring $path $dirs} res]} {
        return [list 0 "fail $cell: $res"]
    }
    set bad 0
    set texts {}
    foreach r $res {
        lassign $r kind verdict text
        if {$verdict ne "pass"} { set bad 1 }
        lappend texts $text
    }
    return [list [expr {!$bad}] "[expr {$bad ? "fail" : "pass"}] $cell: [join $texts {; }]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || ([lindex $argv 0] eq "--all" && [llength $argv] != 2)} {
        puts stderr "usage: tclsh ring.tcl CELL.mag \[SEARCH_DIR ...\] | --all DIR"
        exit 2
    }
    if {[lindex $argv 0] eq "--all"} {
        set dir [lindex $argv 1]
        set files {}
        foreach f [lsort [glob -nocomplain -directory $dir *.mag]] {
            set fh [open $f r]
            set text [read $fh]
            close $fh
            if {[regexp -line {^use guard_} $text]} { lappend files $f }
        }
        if {![llength $files]} {
            puts "fail: no ringed cell in $dir"
            exit 1
        }
        set dirs [list $dir]
    } else {
        set files [list [lindex $argv 0]]
        set dirs [lrange $argv 1 end]
    }
    set ok 1
    foreach f $files {
        lassign [rostercells::check::check_file $f $dirs] passed line
        puts $line
        if {!$passed} { set ok 0 }
    }
    exit [expr {!$ok}]
}
