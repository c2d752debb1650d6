# A strict reader of Magic's .mag text, in plain Tcl (tclsh or Magic): paint,
# subcell uses with their transforms, and port labels, all in nm. Any line it
# does not know is an error: a check built on it never passes on a file it
# could not read.
namespace eval rostercells::mag {}

# read PATH: returns a dict
#   scale   nm per file unit (10 * a / b for "magscale a b"; 10 without one)
#   paint   dict LAYER -> list of {x0 y0 x1 y1} in nm
#   uses    list of dicts: cell inst path transform {a b c d e f} (c f in nm)
#           box {x0 y0 x1 y1} (nm, in the child's frame) array {} or
#           {xlo xhi xsep ylo yhi ysep} (seps in nm)
#   labels  list of dicts: layer rect text port (port index or "")
proc rostercells::mag::read {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path r]
    set lines [split [::read $fh] \n]
    close $fh
    set num 1
    set den 1
    set section ""
    set raw {}
    set uses {}
    set labels {}
    set use {}
    set n 0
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
            tech { }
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
                if {[dict size $use]} { lappend uses $use }
                set use [dict create cell [lindex $words 1] inst [lindex $words 2] \
                    path [lindex $words 3] transform {1 0 0 0 1 0} box {} array {}]
            }
            array {
                if {![dict size $use]} { error "$path:$n: array outside a use" }
                dict set use array [ints $path $n [lrange $words 1 end] 6]
            }
            transform {
                if {![dict size $use]} { error "$path:$n: transform outside a use" }
                dict set use transform [ints $path $n [lrange $words 1 end] 6]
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
            string { if {$section ne "properties"} { error "$path:$n: unparsed line: $line" } }
            default { error "$path:$n: unparsed line: $line" }
        }
    }
    if {$section ne "end"} { error "$path: no '<< end >>' line" }
    if {[dict size $use]} { lappend uses $use }

    # Everything to nm.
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
        if {[llength [dict get $u box]]} { dict set u box [scale_list [dict get $u box] $s] }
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
    return [dict create scale $s paint $paint uses $nuses labels $nlabels]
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

# apply T RECT: a rectangle through a transform {a b c d e f}.
proc rostercells::mag::apply {t r} {
    lassign $t a b c d e f
    lassign $r x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
}

# compose OUTER INNER: the transform of INNER followed by OUTER.
proc rostercells::mag::compose {t u} {
    lassign $t a b c d e f
    lassign $u p q r s tt v
    return [list [expr {$a*$p + $b*$s}] [expr {$a*$q + $b*$tt}] [expr {$a*$r + $b*$v + $c}] \
                 [expr {$d*$p + $e*$s}] [expr {$d*$q + $e*$tt}] [expr {$d*$r + $e*$v + $f}]]
}

# use_transforms USE: one transform for each element of a use's array.
proc rostercells::mag::use_transforms {u} {
    set t [dict get $u transform]
    if {![llength [dict get $u array]]} { return [list $t] }
    lassign [dict get $u array] xlo xhi xsep ylo yhi ysep
    set out {}
    for {set i $xlo} {$i <= $xhi} {incr i} {
        for {set j $ylo} {$j <= $yhi} {incr j} {
            lappend out [compose $t [list 1 0 [expr {($i - $xlo) * $xsep}] 0 1 [expr {($j - $ylo) * $ysep}]]]
        }
    }
    return $out
}

# find CELL USEPATH FROMDIR DIRS: the .mag file of a subcell: the use line's
# folder first, then the folder of the file that uses it, then DIRS.
proc rostercells::mag::find {cell usepath fromdir dirs} {
    set tries {}
    if {$usepath ne ""} { lappend tries [file join $fromdir $usepath $cell.mag] }
    lappend tries [file join $fromdir $cell.mag]
    foreach d $dirs { lappend tries [file join $d $cell.mag] }
    foreach f $tries { if {[file readable $f]} { return $f } }
    error "no .mag file for subcell $cell (looked in: [join $tries {, }])"
}

# flatten PATH LAYERS DIRS: every rectangle of LAYERS in PATH and all its
# subcells, in PATH's frame, in nm.
proc rostercells::mag::flatten {path layers dirs {t {1 0 0 0 1 0}} {depth 0}} {
    if {$depth > 64} { error "$path: subcells nest deeper than 64 (a loop?)" }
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
            lappend out {*}[flatten $sub $layers $dirs [compose $t $ut] [expr {$depth + 1}]]
        }
    }
    return $out
}
