#---------------------------------------------------------------
# restemp.tcl --- res_xhigh_po bodies scaled to temperature
#---------------------------------------------------------------
# ngspice applies no tc1 or tc2 to the body of res_xhigh_po: the kit's card
# makes it a resistor whose value depends on node voltages, and such a
# resistor takes no temperature coefficient. The stand-in lengthens or
# shortens every segment so that its body takes the card's polynomial.

namespace eval restemp {
    variable kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    variable card_rs sw_sky130_fd_pr__res_xhigh_po_rs
    variable pattern {^sky130_fd_pr__res_xhigh_po(_[0-9]+p[0-9]+)?$}

    # The card's l when an instance gives none
    variable default_l 1.0

    # Read from the card on first use
    variable card {}
}

#---------------------------------------------------------------
# Card
#---------------------------------------------------------------

proc restemp::slurp {path} {
    if {![file readable $path]} { error "restemp: no kit file $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# The body's coefficients from the kit's card, as a dict: tc1 {A B} for
# tc1 = A + B Rs, tc2, tnom and the length cut of leff
proc restemp::card {} {
    variable kit
    variable card
    variable card_rs
    if {[dict size $card]} { return $card }
    set path [file join $kit continuous models_resistors.spice]
    set text [slurp $path]
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po " $text]
    if {$start < 0} { set start [string first ".subckt sky130_fd_pr__res_xhigh_po " $text] }
    set end [string first ".ends sky130_fd_pr__res_xhigh_po" $text $start]
    if {$start < 0 || $end < 0} { error "restemp: $path holds no subckt sky130_fd_pr__res_xhigh_po" }
    set body [string range $text $start $end]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\.model\\s+resbody\\s+r\\s+tc1\\s*=\\s*\\{($number)(\[-+\]$number)\\*$card_rs\\}\\s+tc2\\s*=\\s*($number)\\s+tnom\\s*=\\s*($number)\\s*$" \
            $body -> a b tc2 tnom]} {
        error "restemp: $path: the resbody model line is not tc1 = {A+B*$card_rs} tc2 = C tnom = T"
    }
    if {![regexp -line "leff\\s*=\\s*\\{l-($number)\\}" $body -> cut]} {
        error "restemp: $path: no leff = {l-CUT} in sky130_fd_pr__res_xhigh_po"
    }
    set card [dict create tc1 [list [expr {double($a)}] [expr {double($b)}]] tc2 [expr {double($tc2)}] \
        tnom [expr {double($tnom)}] cut [expr {double($cut)}]]
    return $card
}

# Sheet resistance of the body at a resistor corner (typical, high, low),
# Ohm/sq, as the corner header sets it (corner_factor 1, no process MC)
proc restemp::sheet {res} {
    variable kit
    variable card_rs
    set files {typical nom high high low low}
    if {![dict exists $files $res]} { error "restemp: resistor corner '$res' is not typical, high or low" }
    set path [file join $kit continuous parameters_res_[dict get $files $res].spice]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\.param\\s+$card_rs\\s*=\\s*\\{($number)\\+corner_factor\\*($number)\\}" [slurp $path] -> base step]} {
        error "restemp: $path: no line .param $card_rs = {A+corner_factor*B}"
    }
    return [expr {$base + $step}]
}

# Body at TEMP over the body at tnom, for sheet resistance RS
proc restemp::factor {temp rs} {
    foreach {what v} [list temperature $temp "sheet resistance" $rs] {
        if {![string is double -strict $v]} { error "restemp: $what '$v' is not a number" }
    }
    if {$rs <= 0} { error "restemp: sheet resistance $rs is not positive" }
    set c [card]
    lassign [dict get $c tc1] a b
    set dt [expr {$temp - [dict get $c tnom]}]
    set f [expr {1.0 + ($a + $b * $rs) * $dt + [dict get $c tc2] * $dt * $dt}]
    if {$f <= 0} { error "restemp: factor $f at $temp C is not positive" }
    return $f
}

#---------------------------------------------------------------
# Netlists
#---------------------------------------------------------------

# TEXT with every res_xhigh_po instance's body scaled to TEMP at sheet
# resistance RS: l' = (l - cut) f + cut, written on one line. A line that
# names the resistor and does not parse fails; so does a text with no
# resistor, and one that includes a netlist from outside the kit, whose
# resistors the stand-in would not see.
proc restemp::scale {text temp rs} {
    variable kit
    set f [factor $temp $rs]
    set cut [dict get [card] cut]

    # Join continuation lines to the line they continue
    set physical [split $text \n]
    set logical {}
    set lineno 0
    foreach line $physical {
        incr lineno
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
            lset logical end 2 [expr {[lindex $logical end 2] + 1}]
        } else {
            lappend logical [list $lineno $line 1]
        }
    }

    set out {}
    set count 0
    foreach entry $logical {
        lassign $entry lineno line span
        set trimmed [string trim $line]
        set first [string tolower [string index $trimmed 0]]

        # Included files are not read
        if {[regexp -nocase {^\.(include|inc|lib)\s+(\S+)} $trimmed -> - path]} {
            set path [string trim $path {"'}]
            if {[string first [file normalize $kit] [file normalize $path]] != 0} {
                error "restemp: line $lineno includes $path, outside the kit; inline it first"
            }
        }
        if {$first in {* . ""} || [string first res_xhigh_po [string tolower $line]] < 0} {
            lappend out {*}[lrange $physical [expr {$lineno - 1}] [expr {$lineno + $span - 2}]]
            continue
        }
        lappend out [instance $trimmed $lineno $f $cut]
        incr count
    }
    if {!$count} { error "restemp: the netlist holds no res_xhigh_po instance, so nothing was scaled" }
    return [join $out \n]
}

# One instance line with its l scaled
proc restemp::instance {line lineno f cut} {
    variable pattern
    variable default_l
    set tail ""
    if {[regexp {^(.*?)\s+([$;].*)$} $line -> line tail]} { set tail " $tail" }
    regsub -all {\s*=\s*} $line = line
    set fields [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $fields *=*]
    set head [expr {$first < 0 ? $fields : [lrange $fields 0 [expr {$first - 1}]]}]
    set params [expr {$first < 0 ? {} : [lrange $fields $first end]}]
    set model [string tolower [lindex $head end]]
    if {[string tolower [string index $line 0]] ne "x" || [llength $head] != 5 || ![regexp $pattern $model]} {
        error "restemp: line $lineno: '$line' is not Xname r0 r1 sub sky130_fd_pr__res_xhigh_po* params"
    }
    set l ""
    set kept {}
    foreach p $params {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $p -> key value]} { error "restemp: line $lineno: parameter '$p' is not KEY=VALUE" }
        if {[string tolower $key] eq "l"} {
            if {$l ne ""} { error "restemp: line $lineno: l given twice" }
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= $cut} {
                error "restemp: line $lineno: l '$value' is not a length over $cut um"
            }
            set l $value
            lappend kept "$key=@L@"
        } else {
            lappend kept $p
        }
    }
    if {$l eq ""} {
        set l $default_l
        lappend kept "l=@L@"
    }
    set scaled [format %.9g [expr {($l - $cut) * $f + $cut}]]
    return "[join $head { }] [string map [list @L@ $scaled] [join $kept { }]]$tail"
}

# Scaled copy of the netlist file IN written to OUT
proc restemp::scale_file {in out temp rs} {
    set text [scale [slurp $in] $temp $rs]
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts -nonewline $fh $text
    close $fh
    return $out
}
