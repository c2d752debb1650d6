#!/usr/bin/env tclsh
#---------------------------------------------------------------
# passarray_wiring_split.tcl --- pass array wiring resistance by part
#---------------------------------------------------------------
# Run after signoff's pex: tclsh tools/passarray_wiring_split.tcl N R0
# Each channel of the extracted passarray_N (build/signoff/library/cells/
# passarray_N/rc/flat.spice) becomes a linear resistor R0, so the I^2 R sums
# of the classes add up to the whole: licon (Magic's mvpdc, 585 Ohm a cut,
# the only values above 280 Ohm), diffusion (device terminal to its cuts),
# metal (li, mcon, met1, via1, met2 straps, via2 and the met3 buses).
# Magic's resistance netlist names no layer, so the buses are not split out.
# ngspice runs one operating point, one thread, in build/probe/passarray_N.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/passarray_wiring_split.tcl N R0"
    exit 2
}
lassign $argv n r0
set root [file normalize [file join [file dirname [info script]] ..]]
set rc [file join $root build signoff library cells passarray_$n rc]
set out [file join $root build probe passarray_$n]
file mkdir $out

proc slurp {path} {
    if {![file exists $path]} { error "no file $path (run signoff's pex first)" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Source and drain: the two ports on met2 or met3, the source bus below the drain's
set ports {}
foreach line [split [slurp [file join $rc flat.ext]] \n] {
    if {[regexp {^port "([^"]+)" \d+ -?\d+ (-?\d+) -?\d+ -?\d+ m[23]$} $line -> name y]} {
        lappend ports [list $name $y]
    }
}
if {[llength $ports] != 2} { error "flat.ext holds [llength $ports] ports on met2 or met3, not the two buses" }
lassign [lsort -integer -index 1 $ports] sport dport
set s [lindex $sport 0]
set d [lindex $dport 0]

set deck [list "passarray_$n wiring split, channel = $r0 Ohm"]
set resistors {}
set fingers 0
foreach line [split [slurp [file join $rc flat.spice]] \n] {
    set net "((?:$s|$d)(?:\\.\\S+)?)"
    if {[regexp "^X\\S+ $net \\S+ $net " $line -> a b]} {
        lappend deck "Rch$fingers $a $b $r0"
        incr fingers
    } elseif {[regexp "^(R\\S+) $net $net (\\S+)\$" $line -> name a b value]} {
        lappend deck "$name $a $b $value"
        if {$value >= 280} {
            set class licon
        } elseif {[string match *.t* $a] || [string match *.t* $b]} {
            set class diffusion
        } else {
            set class metal
        }
        lappend resistors [list $a $b $value $class]
    }
}
if {$fingers != $n} { error "found $fingers devices in flat.spice, not $n" }
lappend deck "VS $s 0 1" "VD $d 0 0"
lappend deck ".control" "set num_threads = 1" "op" "set filetype = ascii" \
    "write [file join $out op.raw]" ".endc" ".end"
set f [open [file join $out split.sp] w]
puts $f [join $deck \n]
close $f
# A stale result must never be read as this run's.
file delete [file join $out op.raw]
exec ngspice -b [file join $out split.sp] > [file join $out split.log] 2>@1

# The ascii raw file: the variable names, then one value each.
set raw [split [slurp [file join $out op.raw]] \n]
set names {}
set values {}
set part head
foreach line $raw {
    if {$line eq "Variables:"} { set part vars; continue }
    if {$line eq "Values:"} { set part vals; continue }
    if {$part eq "vars" && [regexp {^\s*\d+\s+(\S+)} $line -> name]} { lappend names $name }
    if {$part eq "vals"} {
        foreach word [split [string trim $line]] {
            if {[string is double -strict $word]} { lappend values $word }
        }
    }
}
# The first value is the point's index.
set values [lrange $values 1 end]
foreach name $names value $values {
    if {[regexp {^v\((.*)\)$} $name -> node]} { set v([string tolower $node]) $value }
    if {[regexp {^i\((.*)\)$} $name -> src]} { set i([string tolower $src]) $value }
    if {[regexp {^(\S+)#branch$} $name -> src]} { set i([string tolower $src]) $value }
}
set current [expr {abs($i(vs))}]
set total [expr {1.0 / $current}]
foreach c {licon diffusion metal} { set p($c) 0.0 }
foreach r $resistors {
    lassign $r a b value class
    set va [expr {[info exists v([string tolower $a])] ? $v([string tolower $a]) : 0.0}]
    set vb [expr {[info exists v([string tolower $b])] ? $v([string tolower $b]) : 0.0}]
    set p($class) [expr {$p($class) + ($va - $vb) ** 2 / $value}]
}
puts "fingers = $fingers"
puts "r_total_ohm = [format %.6g $total]"
puts "r_channel_over_n_ohm = [format %.6g [expr {$r0 / $n}]]"
puts "r_wiring_ohm = [format %.6g [expr {$total - $r0 / $n}]]"
foreach c {licon diffusion metal} {
    puts "r_${c}_ohm = [format %.6g [expr {$p($c) / $current ** 2}]]"
}
