#---------------------------------------------------------------
# ring_strap_probe.tcl --- ring-to-port metal join, taps erased
#---------------------------------------------------------------
# Run by hand in Magic from a scratch folder, with PROBE_DIR the .mag folder
# and PROBE_CELLS the ringed cells. Every tap is erased before extraction, so
# the well and substrate join nothing and only metal can make RINGPROBE and
# PORTPROBE one node (an "equiv" line in the .ext).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rostercells
set dir $env(PROBE_DIR)
addpath $dir
set g [rostercells::rule grid]
proc centre {r} { lassign $r x0 y0 x1 y1; list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] }
foreach cell $env(PROBE_CELLS) {
    set m [rostercells::mag::read [file join $dir $cell.mag]]
    # guarded cell's B label, and the bottom-middle ring edge piece
    set guarded ""
    set pieces {}
    foreach u [dict get $m uses] {
        if {[string match guard_edge* [dict get $u cell]]} {
            lappend pieces [rostercells::mag::apply [dict get $u transform] [dict get $u box]]
        } else { set guarded [dict get $u cell] }
    }
    set ymin [tcl::mathfunc::min {*}[lmap r $pieces {lindex $r 1}]]
    set bottom [lsort -integer -index 0 [lmap r $pieces {expr {[lindex $r 1] == $ymin ? $r : [continue]}}]]
    set ring [centre [lindex $bottom [expr {[llength $bottom] / 2}]]]
    set gm [rostercells::mag::read [file join $dir $guarded.mag]]
    set strip ""
    foreach l [dict get $gm labels] {
        if {[dict get $l text] eq "B" && [dict get $l layer] eq "metal1"} { set strip [centre [dict get $l rect]]; break }
    }
    load $cell
    snap internal
    select top cell
    expand
    flatten probe_$cell
    load probe_$cell
    snap internal
    select top cell
    set bb [box values]
    erase mvpsubdiff,mvpsubdiffcont,mvnsubdiff,mvnsubdiffcont,psubdiff,psubdiffcont,nsubdiff,nsubdiffcont
    erase labels
    lassign $ring rx ry
    box values [expr {$rx / $g}] [expr {$ry / $g}] [expr {$rx / $g}] [expr {$ry / $g}]
    label RINGPROBE center metal1
    if {$strip ne ""} {
        lassign $strip sx sy
        box values [expr {$sx / $g}] [expr {$sy / $g}] [expr {$sx / $g}] [expr {$sy / $g}]
        label PORTPROBE center metal1
    }
    puts "PROBE $cell: guarded $guarded, ring probe at $ring nm, port strip probe at $strip nm"
    extract all
}
quit -noprompt
