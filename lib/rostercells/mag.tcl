#---------------------------------------------------------------
# mag.tcl --- strict reader of Magic .mag and tech files
#---------------------------------------------------------------
namespace eval rostercells::mag {}

# Cell of a .mag file, in nm
#   paint   LAYER -> {x0 y0 x1 y1} ..., layer names as written
#   uses    cell inst path transform box array
#   labels  layer rect text port
#   props   NAME -> value, FIXED_BBOX in nm
proc rostercells::mag::read {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path r]
    set lines [split [::read $fh] \n]
    close $fh
    set num     1
    set den     1
    set tech    ""
    set section ""
    set raw     {}
    set uses    {}
    set labels  {}
    set props   [dict create]
    set use     {}
    set n       0
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: line 1 is not 'magic'"
    }

    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]}]} {
            error "$path:$n: unparsed line: $line"
        }
        set w0 [lindex $words 0]
        switch -- $w0 {
            magic { if {$n != 1} { error "$path:$n: unparsed line: $line" } }
            tech {
                if {[llength $words] != 2} { error "$path:$n: unparsed line: $line" }
                set tech [lindex $words 1]
            }
            timestamp { ints $path $n [lrange $words 1 end] 1 }
            magscale {
                lassign [ints $path $n [lrange $words 1 end] 2] num den
                if {$num <= 0 || $den <= 0} { error "$path:$n: bad magscale: $line" }
            }
            << {
                if {[lindex $words end] ne ">>" || [llength $words] != 3} {
                    error "$path:$n: unparsed line: $line"
                }
                set section [lindex $words 1]
                if {$section eq "end"} break
            }
            rect {
                if {$section eq ""} { error "$path:$n: rect outside a layer section" }
                set r [ints $path $n [lrange $words 1 end] 4]
                if {[lindex $r 0] > [lindex $r 2] || [lindex $r 1] > [lindex $r 3]} {
                    error "$path:$n: rect with its corners swapped: $line"
                }
                dict lappend raw $section $r
            }
            use {
                if {[llength $words] < 3 || [llength $words] > 4} { error "$path:$n: unparsed line: $line" }
                if {[dict size $use]} { lappend uses [finish_use $path $use] }
                set use [dict create cell [lindex $words 1] inst [lindex $words 2] \
                    path [lindex $words 3] transform {} box {} array {} line $n]
            }
            array {
                if {![dict size $use]} { error "$path:$n: array outside a use" }
                dict set use array [ints $path $n [lrange $words 1 end] 6]
            }
            transform {
                if {![dict size $use]} { error "$path:$n: transform outside a use" }
                set t [ints $path $n [lrange $words 1 end] 6]
                if {![manhattan $t]} {
                    error "$path:$n: illegal transform (not one of the 8 Manhattan orientations, Magic refuses it): $line"
                }
                dict set use transform $t
            }
            box {
                if {![dict size $use]} { error "$path:$n: box outside a use" }
                dict set use box [ints $path $n [lrange $words 1 end] 4]
            }
            rlabel - flabel {
                # rlabel LAYER [s] x0 y0 x1 y1 POS TEXT
                # flabel LAYER [s] x0 y0 x1 y1 POS FONT SIZE ROT OFFX OFFY TEXT
                set skip [expr {$w0 eq "rlabel" ? 5 : 10}]
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} { set rest [lrange $rest 1 end] }
                if {[llength $rest] <= $skip} { error "$path:$n: unparsed line: $line" }
                set r [ints $path $n [lrange $rest 0 3] 4]
                lappend labels [dict create layer [lindex $words 1] rect $r \
                    text [join [lrange $rest $skip end] " "] port ""]
            }
            port {
                if {![llength $labels]} { error "$path:$n: port with no label before it" }
                set idx [lindex [ints $path $n [lindex $words 1] 1] 0]
                set last [lindex $labels end]
                dict set last port $idx
                lset labels end $last
            }
            string {
                if {$section ne "properties" || [llength $words] < 2} { error "$path:$n: unparsed line: $line" }
                set value [lrange $words 2 end]
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set value [ints $path $n $value 4]
                    if {[lindex $value 0] > [lindex $value 2] || [lindex $value 1] > [lindex $value 3]} {
                        error "$path:$n: FIXED_BBOX with its corners swapped: $line"
                    }
                }
                dict set props [lindex $words 1] $value
            }
            default { error "$path:$n: unparsed line: $line" }
        }
    }
    if {$section ne "end"} { error "$path: no '<< end >>' line" }
    if {[dict size $use]} { lappend uses [finish_use $path $use] }

    # Everything to nm
    set s [expr {10.0 * $num / $den}]
    set paint [dict create]
    dict for {layer rects} $raw {
        if {$layer in {checkpaint labels properties}} continue
        set out {}
        foreach r $rects { lappend out [scale_list $r $s] }
        dict set paint $layer $out
    }
    set nuses {}
    foreach u $uses {
        lassign [dict get $u transform] a b c d e f
        dict set u transform [list $a $b [expr {round($c * $s)}] $d $e [expr {round($f * $s)}]]
        dict set u box [scale_list [dict get $u box] $s]
        if {[llength [dict get $u array]]} {
            lassign [dict get $u array] xlo xhi xsep ylo yhi ysep
            dict set u array [list $xlo $xhi [expr {round($xsep * $s)}] $ylo $yhi [expr {round($ysep * $s)}]]
        }
        lappend nuses $u
    }
    set nlabels {}
    foreach l $labels {
        dict set l rect [scale_list [dict get $l rect] $s]
        lappend nlabels $l
    }
    if {[dict exists $props FIXED_BBOX]} {
        dict set props FIXED_BBOX [scale_list [dict get $props FIXED_BBOX] $s]
    }
    return [dict create scale $s tech $tech paint $paint uses $nuses labels $nlabels props $props]
}

# Magic stops reading a file at a use with no transform or box line.
proc rostercells::mag::finish_use {path use} {
    foreach key {transform box} {
        if {![llength [dict get $use $key]]} {
            error "$path:[dict get $use line]: use [dict get $use cell] has no $key line"
        }
    }
    return [dict remove $use line]
}

# One of the 8 Manhattan orientations
proc rostercells::mag::manhattan {transform} {
    lassign $transform a b c d e f
    if {$a == 0} {
        return [expr {$e == 0 && abs($b) == 1 && abs($d) == 1}]
    }
    return [expr {$b == 0 && $d == 0 && abs($a) == 1 && abs($e) == 1}]
}

proc rostercells::mag::ints {path n words count} {
    if {[llength $words] != $count} {
        error "$path:$n: expected $count numbers, found '[join $words { }]'"
    }
    foreach w $words {
        if {![string is integer -strict $w]} { error "$path:$n: '$w' is not a whole number" }
    }
    return $words
}

proc rostercells::mag::scale_list {values s} {
    set out {}
    foreach v $values { lappend out [expr {round($v * $s)}] }
    return $out
}

# Rectangle through a transform
proc rostercells::mag::apply {t r} {
    lassign $t a b c d e f
    lassign $r x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
}

# INNER first, then OUTER
proc rostercells::mag::compose {t u} {
    lassign $t a b c d e f
    lassign $u p q r s tt v
    return [list [expr {$a*$p + $b*$s}] [expr {$a*$q + $b*$tt}] [expr {$a*$r + $b*$v + $c}] \
                 [expr {$d*$p + $e*$s}] [expr {$d*$q + $e*$tt}] [expr {$d*$r + $e*$v + $f}]]
}

# Transforms of the array elements
# Magic places element k of an array, counted from xlo whichever way the
# indices run, at k * xsep in the child's frame, then applies the use's
# transform (checked in Magic 8.3 on `array 3 0 50 ...`).
proc rostercells::mag::use_transforms {u} {
    set t [dict get $u transform]
    if {![llength [dict get $u array]]} { return [list $t] }
    lassign [dict get $u array] xlo xhi xsep ylo yhi ysep
    set out {}
    for {set i 0} {$i <= abs($xhi - $xlo)} {incr i} {
        for {set j 0} {$j <= abs($yhi - $ylo)} {incr j} {
            lappend out [compose $t [list 1 0 [expr {$i * $xsep}] 0 1 [expr {$j * $ysep}]]]
        }
    }
    return $out
}

# File of a subcell: use path, user folder, DIRS
proc rostercells::mag::find {cell usepath fromdir dirs} {
    set tries {}
    if {$usepath ne ""} { lappend tries [file join $fromdir $usepath $cell.mag] }
    lappend tries [file join $fromdir $cell.mag]
    foreach d $dirs { lappend tries [file join $d $cell.mag] }
    foreach f $tries { if {[file readable $f]} { return $f } }
    error "no .mag file for subcell $cell (looked in: [join $tries {, }])"
}

# Rectangles of LAYERS, PATH and below
proc rostercells::mag::flatten {path layers dirs {t {1 0 0 0 1 0}} {stack {}}} {
    set key [file normalize $path]
    if {$key in $stack} {
        set names {}
        foreach p [list {*}[lrange $stack [lsearch $stack $key] end] $key] {
            lappend names [file rootname [file tail $p]]
        }
        error "cells used in a loop: [join $names { -> }]"
    }
    lappend stack $key
    set m [read $path]
    set out {}
    foreach layer $layers {
        if {[dict exists $m paint $layer]} {
            foreach r [dict get $m paint $layer] { lappend out [apply $t $r] }
        }
    }
    foreach u [dict get $m uses] {
        set sub [find [dict get $u cell] [dict get $u path] [file dirname $path] $dirs]
        foreach ut [use_transforms $u] {
            lappend out {*}[flatten $sub $layers $dirs [compose $t $ut] $stack]
        }
    }
    return $out
}

#---------------------------------------------------------------
# Tech file
#---------------------------------------------------------------

# Layer names of a tech file
#   type      NAME -> type (types section, and aliases for one type)
#   several   NAME -> types (aliases for more than one type)
#   plane     TYPE -> plane
#   residues  CONTACT -> types
#   connect   list of type lists that connect among themselves
proc rostercells::mag::tech {path} {
    if {![file readable $path]} { error "cannot read tech file $path" }
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    set text [string map [list "\\\n" " "] $text]

    # Sections
    set body    [dict create]
    set section ""
    foreach line [split $text \n] {
        if {$section eq ""} {
            if {[regexp {^([a-z]+)\s*$} $line -> word]} { set section $word }
            continue
        }
        if {[string trim $line] eq "end" && ![string is space [string index $line 0]]} {
            set section ""
            continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict lappend body $section $line
    }
    foreach name {planes types contact aliases connect} {
        if {![dict exists $body $name]} { error "$path: no $name section" }
    }

    # Planes and types
    set planes [dict create]
    foreach line [dict get $body planes] {
        set names [split [lindex $line 0] ,]
        foreach name $names { dict set planes $name [lindex $names 0] }
    }
    set type  [dict create]
    set plane [dict create]
    foreach line [dict get $body types] {
        if {[llength $line] != 2} { error "$path: types line not understood: $line" }
        set home [string trimleft [lindex $line 0] -]
        if {![dict exists $planes $home]} { error "$path: type on unknown plane: $line" }
        set names [split [lindex $line 1] ,]
        foreach name $names { dict set type $name [lindex $names 0] }
        dict set plane [lindex $names 0] [dict get $planes $home]
    }

    # Contacts
    set residues [dict create]
    foreach line [dict get $body contact] {
        if {[lindex $line 0] eq "stackable"} continue
        set types {}
        foreach name $line {
            if {![dict exists $type $name]} { error "$path: contact names unknown type $name: $line" }
            lappend types [dict get $type $name]
        }
        dict set residues [lindex $types 0] [lrange $types 1 end]
    }

    # Aliases and connect rules
    set macros [dict create]
    foreach line [dict get $body aliases] {
        if {[llength $line] != 2} { error "$path: aliases line not understood: $line" }
        dict set macros [lindex $line 0] [lindex $line 1]
    }
    set several [dict create]
    dict for {name list} $macros {
        set types [expand_types $list $type $residues $macros $path]
        if {[llength $types] == 1} {
            dict set type $name [lindex $types 0]
        } else {
            dict set several $name $types
        }
    }
    set connect {}
    foreach line [dict get $body connect] {
        if {[llength $line] != 2} { error "$path: connect line not understood: $line" }
        set left  [expand_types [lindex $line 0] $type $residues $macros $path]
        set right [expand_types [lindex $line 1] $type $residues $macros $path]
        if {$left eq $right} { lappend connect $left }
    }
    return [dict create type $type several $several plane $plane residues $residues connect $connect]
}

# Types of a comma list (names, *type, aliases)
proc rostercells::mag::expand_types {list type residues macros path {depth 0}} {
    if {$depth > 16} { error "$path: aliases nest deeper than 16: $list" }
    set out {}
    foreach item [split $list ,] {
        if {[dict exists $macros $item]} {
            lappend out {*}[expand_types [dict get $macros $item] $type $residues $macros $path [expr {$depth + 1}]]
            continue
        }
        set star [expr {[string index $item 0] eq "*"}]
        set name [string trimleft $item *]
        if {![dict exists $type $name]} { error "$path: unknown type $name in: $list" }
        set found [dict get $type $name]
        lappend out $found
        if {$star} {
            dict for {contact made_of} $residues {
                if {$found in $made_of} { lappend out $contact }
            }
        }
    }
    return [lsort -unique $out]
}
