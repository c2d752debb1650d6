#!/usr/bin/env tclsh
# passarray_wiring_split.tcl N R0 ?W?
#
# Splits the extracted source and drain wiring of passarray_N into its parts.
# Reads the full resistor network that signoff's pex left in
# build/signoff/library/cells/passarray_N/rc (flat.spice, and flat.res.ext
# for the node positions), puts a linear resistor R0 (Ohm) in place of each
# finger's channel, drives 1 V from S to D in ngspice (one operating point,
# one thread), and sums I^2 R over each class of resistor:
#   licon      the diffusion contacts (Magic's mvpdc, 585 Ohm a contact)
#   diffusion  the resistor from each device terminal into its contacts
#   bus        both ends inside the met2 source or drain bus
#   strap      everything else: li, mcon, met1, via1, the met2 straps
# A linear network: the parts add up to the whole, R = sum / I^2.
# W is the finger width in um (default 10), for the bus rectangles.
# Prints "name = number"; works in build/probe/passarray_N.

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/passarray_wiring_split.tcl N R0 ?W?"
    exit 2
}
lassign $argv n r0 wum
if {$wum eq ""} { set wum 10 }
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

# Node positions, in Magic's internal unit (5 nm in this kit).
set unit_nm 5
foreach line [split [slurp [file join $rc flat.res.ext]] \n] {
    if {[regexp {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $line -> node x y]} {
        set pos($node) [list [expr {$x * $unit_nm}] [expr {$y * $unit_nm}]]
    }
}

# The buses as passarray::build draws them (nm): 600 nm off the array,
# 7145 nm wide; the drain bus starts 140 + 600 nm above the diffusion.
set w [expr {round($wum * 1000)}]
set busw 7145
set sbus [list [expr {-600 - $busw}] -600]
set dbus [list [expr {$w + 740}] [expr {$w + 740 + $busw}]]

proc in_bus {node} {
    global pos sbus dbus
    if {![info exists pos($node)]} { return 0 }
    set y [lindex $pos($node) 1]
    set range [expr {[string match label4x* $node] ? $sbus : $dbus}]
    return [expr {$y >= [lindex $range 0] && $y <= [lindex $range 1]}]
}

# label3x is D and label4x is S (the port order of flat.spice).
set deck [list "passarray_$n wiring split, channel = $r0 Ohm"]
set resistors {}
set fingers 0
foreach line [split [slurp [file join $rc flat.spice]] \n] {
    if {[regexp {^X\S+ (label3x\S*) \S+ (label4x\S*) } $line -> d s]} {
        lappend deck "Rch$fingers $d $s $r0"
        incr fingers
    } elseif {[regexp {^(R\S+) (label[34]x\S*) (label[34]x\S*) (\S+)$} $line -> name a b value]} {
        lappend deck "$name $a $b $value"
        if {$value >= 280} {
            set class licon
        } elseif {[string match *.t* $a] || [string match *.t* $b]} {
            set class diffusion
        } elseif {[in_bus $a] && [in_bus $b]} {
            set class bus
        } else {
            set class strap
        }
        lappend resistors [list $a $b $value $class]
    }
}
if {$fingers != $n} { error "found $fingers devices in flat.spice, not $n" }
lappend deck "VS label4x 0 1" "VD label3x 0 0"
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
foreach c {licon diffusion bus strap} { set p($c) 0.0 }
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
foreach c {licon diffusion strap bus} {
    puts "r_${c}_ohm = [format %.6g [expr {$p($c) / $current ** 2}]]"
}
