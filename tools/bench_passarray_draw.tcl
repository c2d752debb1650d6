#---------------------------------------------------------------
# bench_passarray_draw.tcl --- pass array against the kit's generator
#---------------------------------------------------------------
# A benchmark, not a test: it judges nothing and is not in make test.
#   timeout 600 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       tools/bench_passarray_draw.tcl
# Prints "name = value" lines; cells and netlists go to build/bench_draw.
# The kit's generator, sky130::sky130_fd_pr__pfet_g5v0d10v5_draw with its own
# defaults, is measured here only: the library never uses a kit generator.

lappend auto_path [file join [pwd] lib]
package require rostercells

# Magic renames Tcl's clock to orig_clock (its own `clock` turns the selection)
proc now_ms {} {
    if {[llength [info commands orig_clock]]} { return [orig_clock milliseconds] }
    return [clock milliseconds]
}

set out [file join [pwd] build bench_draw]
file delete -force $out
file mkdir $out
set rostercells::magdir $out

proc kit_params {fingers} {
    return [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
        [dict create w 10 l 0.5 nf $fingers]]
}

# Kit device of FINGERS in a cell of its own, saved
proc kit_cell {name fingers} {
    global out
    load bench_kit_scratch
    cellname create $name
    load $name
    sky130::sky130_fd_pr__pfet_g5v0d10v5_draw [kit_params $fingers]
    set here [pwd]
    cd $out
    save $name
    cd $here
}

#---------------------------------------------------------------
# Drawing time
#---------------------------------------------------------------
set fingers 100
puts "fingers = $fingers"
puts "total_w_um = [expr {$fingers * 10}]"

set t0 [now_ms]
if {[catch {rostercells::passarray::build $fingers 10 bench_passarray_$fingers} msg]} {
    puts "passarray_build_failed: $msg"
} else {
    puts "passarray_build_ms = [expr {[now_ms] - $t0}]"
}

puts "kit_params = [kit_params $fingers]"
set t0 [now_ms]
if {[catch {kit_cell bench_kit_pfet_$fingers $fingers} msg]} {
    puts "kit_draw_failed: $msg"
} else {
    puts "kit_draw_save_ms = [expr {[now_ms] - $t0}]"
}

#---------------------------------------------------------------
# Area and junctions
#---------------------------------------------------------------

# Devices of CELL, flattened and extracted: {node area perimeter} for each
# source or drain terminal
proc terminals {cell} {
    global out
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    set here [pwd]
    cd $out
    extract all
    ext2spice lvs
    ext2spice -o ${cell}_flat.spice
    cd $here
    set fh [open [file join $out ${cell}_flat.spice]]
    set text [read $fh]
    close $fh
    set terms {}
    set devices 0
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__pfet_g5v0d10v5 (.*)$} $line -> d s rest]} continue
        foreach {k v} [string map {= " "} $rest] { set p($k) $v }
        lappend terms [list $d $p(ad) $p(pd)] [list $s $p(as) $p(ps)]
        incr devices
    }
    return [list $devices $terms]
}

# Junction per finger of each side: a port S and D where the cell has them,
# else the strips coloured two ways along the chain, the side holding the
# end strips called the drain
proc sides {devices terms} {
    set nets {}
    foreach t $terms { dict set nets [lindex $t 0] {} }
    if {[dict exists $nets S] && [dict exists $nets D] && [dict size $nets] == 2} {
        set colour [dict create S source D drain]
    } else {
        set links {}
        foreach {a b} $terms {
            dict lappend links [lindex $a 0] [lindex $b 0]
            dict lappend links [lindex $b 0] [lindex $a 0]
        }
        set ends {}
        dict for {node list} $links {
            if {[llength $list] == 1} { lappend ends $node }
        }
        set colour [dict create [lindex $ends 0] drain]
        set queue [list [lindex $ends 0]]
        while {[llength $queue]} {
            set node [lindex $queue 0]
            set queue [lrange $queue 1 end]
            foreach next [dict get $links $node] {
                if {[dict exists $colour $next]} continue
                dict set colour $next [expr {[dict get $colour $node] eq "drain" ? "source" : "drain"}]
                lappend queue $next
            }
        }
    }
    set sum [dict create source {0 0} drain {0 0}]
    foreach t $terms {
        lassign $t node area perim
        lassign [dict get $sum [dict get $colour $node]] a p
        dict set sum [dict get $colour $node] [list [expr {$a + $area}] [expr {$p + $perim}]]
    }
    set result {}
    foreach side {source drain} {
        lassign [dict get $sum $side] a p
        lappend result [expr {$a / $devices}] [expr {$p / $devices}]
    }
    return $result
}

proc area_um2 {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0) / 1.0e6}]
}

proc report {prefix cell gate_um} {
    set f [rostercells::cell_frame $cell]
    set a [area_um2 [dict get $f drawn]]
    puts "${prefix}_drawn_um2 = [format %.2f $a]"
    puts "${prefix}_drawn_um2_per_um = [format %.4f [expr {$a / $gate_um}]]"
    if {[llength [dict get $f box]]} {
        set b [area_um2 [dict get $f box]]
        puts "${prefix}_box_um2 = [format %.2f $b]"
        puts "${prefix}_box_um2_per_um = [format %.4f [expr {$b / $gate_um}]]"
    }
}

foreach n {16 32 64} {
    set gate [expr {$n * 10.0}]
    set name bench_passarray_$n
    if {[catch {rostercells::passarray::build $n 10 $name} msg]} {
        puts "passarray_${n}_failed: $msg"
        continue
    }
    report passarray_${n}_core ${name}_core $gate
    report passarray_${n} $name $gate
    lassign [terminals $name] devices terms
    lassign [sides $devices $terms] as ps ad pd
    puts "passarray_${n}_devices = $devices"
    puts "passarray_${n}_source_um2_per_finger = [format %.4f $as]"
    puts "passarray_${n}_source_um_per_finger = [format %.4f $ps]"
    puts "passarray_${n}_drain_um2_per_finger = [format %.4f $ad]"
    puts "passarray_${n}_drain_um_per_finger = [format %.4f $pd]"

    if {[catch {kit_cell bench_kit_pfet_$n $n} msg]} {
        puts "kit_${n}_failed: $msg"
        continue
    }
    report kit_$n bench_kit_pfet_$n $gate
    lassign [terminals bench_kit_pfet_$n] devices terms
    lassign [sides $devices $terms] as ps ad pd
    puts "kit_${n}_devices = $devices"
    puts "kit_${n}_source_um2_per_finger = [format %.4f $as]"
    puts "kit_${n}_source_um_per_finger = [format %.4f $ps]"
    puts "kit_${n}_drain_um2_per_finger = [format %.4f $ad]"
    puts "kit_${n}_drain_um_per_finger = [format %.4f $pd]"
}
quit -noprompt
