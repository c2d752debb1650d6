# bench_passarray_draw.tcl: drawing time of a 100-finger pass device, two ways.
# A benchmark, not a test: it judges nothing and is not in make test.
#
#   timeout 600 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       tools/bench_passarray_draw.tcl
#
# 1. passarray::build 100 10: 100 pass fingers of W = 10 um (1000 um in all),
#    buses, n-tap and p-tap rings, four .mag files written.
# 2. The kit's Magic generator, sky130::sky130_fd_pr__pfet_g5v0d10v5_draw,
#    with its own defaults and w = 10 um, l = 0.5 um, nf = 100 (1000 um in
#    all), painted into one cell, then saved. Measured here only: the library
#    never uses a kit generator.
# Each is timed with Tcl's `clock milliseconds`. Cells go to build/bench_draw.
# Prints "name = number" lines and, if the kit generator fails, what failed.

lappend auto_path [file join [pwd] lib]
package require rostercells

# Magic renames Tcl's clock to orig_clock (its own `clock` turns the selection).
proc now_ms {} {
    if {[llength [info commands orig_clock]]} { return [orig_clock milliseconds] }
    return [clock milliseconds]
}

set fingers 100
set w_um 10
set out [file join [pwd] build bench_draw]
file delete -force $out
file mkdir $out
set rostercells::magdir $out

puts "fingers = $fingers"
puts "finger_w_um = $w_um"
puts "total_w_um = [expr {$fingers * $w_um}]"

# 1. The library's tiler (draws and writes its cells).
set t0 [now_ms]
set failed [catch {rostercells::passarray::build $fingers $w_um bench_passarray_$fingers} msg]
set t1 [now_ms]
if {$failed} {
    puts "passarray_build_failed: $msg"
} else {
    puts "passarray_build_ms = [expr {$t1 - $t0}]"
}

# 2. The kit's generator, drawing into a new cell of its own.
load bench_kit_scratch
cellname create bench_kit_pfet_$fingers
load bench_kit_pfet_$fingers
set params [dict merge [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] \
    [dict create w $w_um l 0.5 nf $fingers]]
puts "kit_params = $params"
set t2 [now_ms]
set failed [catch {sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $params} msg]
set t3 [now_ms]
if {$failed} {
    puts "kit_draw_failed: $msg"
} else {
    puts "kit_draw_ms = [expr {$t3 - $t2}]"
    # Save too, so that both figures include writing the layout.
    set here [pwd]
    cd $out
    set failed [catch {save bench_kit_pfet_$fingers} msg]
    cd $here
    set t4 [now_ms]
    if {$failed} {
        puts "kit_save_failed: $msg"
    } else {
        puts "kit_draw_save_ms = [expr {$t4 - $t2}]"
    }
}
quit -noprompt
