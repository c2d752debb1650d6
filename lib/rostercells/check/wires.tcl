# Stand-in LVS for cells that hold no device (guard ring pieces: a tap is a
# wire). signoff's lvs refuses a schematic with no device, so this check
# compares Magic's extracted netlist (written by `signoff extract`) with the
# hand-written schematic: the same ports in the same order, no device in
# either. Extracted wiring capacitors and signoff's substrate tie are not
# devices. An unreadable file, a missing subcircuit, an unparsed line or a
# device anywhere is a failure.
#
#   tclsh lib/rostercells/check/wires.tcl CELL EXTRACTED SCHEMATIC
# prints "pass CELL ..." or "fail CELL: reason" and exits 0 or 1.

namespace eval rostercells::check {}

# Reads the subcircuit CELL of a SPICE file: returns a dict with ports and
# elements (each a list: name, nodes and parameters). Errors on anything it
# cannot read.
proc rostercells::check::read_subckt {path cell} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    # Join continuation lines.
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[catch {llength $line}]} { error "$path: unparsed line: $line" }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$inside} { error "$path: .subckt inside a .subckt: $line" }
            if {[string equal -nocase [lindex $line 1] $cell]} {
                set inside 1
                set found 1
                set ports [lrange $line 2 end]
            } else {
                set inside 2
            }
        } elseif {$word eq ".ends"} {
            if {!$inside} { error "$path: .ends outside a .subckt" }
            set inside 0
        } elseif {$inside == 1} {
            if {[string index $word 0] eq "."} { error "$path: unparsed line in $cell: $line" }
            if {![regexp {^[a-z]} $word]} { error "$path: unparsed line in $cell: $line" }
            lappend elements $line
        }
    }
    if {$inside} { error "$path: .subckt $cell has no .ends" }
    if {!$found} { error "$path: no .subckt $cell" }
    return [dict create ports $ports elements $elements]
}

# An extracted element that is wiring, not a device: a capacitor between
# nets, or signoff's tie of the untied substrate.
proc rostercells::check::is_wiring {line} {
    set name [string tolower [lindex $line 0]]
    if {[string match c* $name] && [llength $line] >= 4} { return 1 }
    if {[string match {r*} $name] && "untied_substrate" in $line} { return 1 }
    return 0
}

# Returns a list of problems; empty means the two match.
proc rostercells::check::wire_cell {cell extracted schematic} {
    set ext [read_subckt $extracted $cell]
    set sch [read_subckt $schematic $cell]
    set problems {}
    if {[dict get $ext ports] ne [dict get $sch ports]} {
        lappend problems "ports differ: extracted '[dict get $ext ports]', schematic '[dict get $sch ports]'"
    }
    foreach e [dict get $sch elements] {
        lappend problems "the schematic holds an element: $e"
    }
    foreach e [dict get $ext elements] {
        if {![is_wiring $e]} { lappend problems "the layout holds a device: $e" }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh wires.tcl CELL EXTRACTED SCHEMATIC"
        exit 2
    }
    lassign $argv cell ext sch
    if {[catch {rostercells::check::wire_cell $cell $ext $sch} problems]} {
        puts "fail $cell: $problems"
        exit 1
    }
    if {[llength $problems]} {
        puts "fail $cell: [join $problems {; }]"
        exit 1
    }
    puts "pass $cell: ports match, no device in layout or schematic"
    exit 0
}
