#!/usr/bin/env tclsh
# The project's tests: every tests/test_*.tcl in order. Prints one line a
# case and "N passed, N failed"; exits non-zero on a failure. Listed misses
# are printed and do not fail the run.
source [file join [file dirname [info script]] lib.tcl]
set only [lindex $argv 0]
foreach f [lsort [glob -directory [file join $t::root tests] test_*.tcl]] {
    if {$only ne "" && ![string match *$only* [file tail $f]]} continue
    puts "== [file tail $f]"
    cd $t::root
    if {[catch {source $f} msg]} {
        incr t::failed
        puts "FAIL [file tail $f] did not run to its end: $msg"
    }
}
if {[llength $t::misses]} {
    puts "listed misses (kept, not failing):"
    foreach m $t::misses { puts "  $m" }
}
puts "$t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
