#---------------------------------------------------------------
# plot.tcl --- line plots written as SVG
#---------------------------------------------------------------
namespace eval plot {
    variable width  760
    variable height 500
    variable left   80
    variable right  230
    variable top    60
    variable bottom 60
}

# Tick values from LOW to HIGH, steps of 1, 2 or 5 times a power of ten
proc plot::ticks {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} { set span [expr {abs($high) > 0 ? abs($high) : 1.0}] }
    set raw [expr {$span / 6.0}]
    set decade [expr {10 ** floor(log10($raw))}]
    foreach m {1 2 5 10} {
        set step [expr {$m * $decade}]
        if {$step >= $raw} break
    }
    set out {}
    for {set v [expr {ceil($low / $step) * $step}]} {$v <= $high + 1e-9 * $span} {set v [expr {$v + $step}]} {
        lappend out [expr {abs($v) < 1e-12 * $span ? 0.0 : $v}]
    }
    return $out
}

proc plot::label {v} {
    if {$v == 0} { return 0 }
    if {abs($v) >= 1e4 || abs($v) < 1e-3} { return [format %.0e $v] }
    return [format %g $v]
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# SERIES: list of {label color dash points}, points a list of {x y}
# LOGY puts y on a log scale; points at or below zero must be left out.
proc plot::svg {path title subtitle xlabel ylabel series {logy 0}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set xs {}
    set ys {}
    foreach s $series {
        foreach p [lindex $s 3] {
            lassign $p x y
            if {$logy && $y <= 0} { error "plot: $path: y $y on a log scale" }
            lappend xs $x
            lappend ys [expr {$logy ? log10($y) : $y}]
        }
    }
    if {![llength $xs]} { error "plot: $path: no points" }

    # Ranges
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    if {$logy} {
        set y0 [expr {floor($y0)}]
        set y1 [expr {ceil($y1)}]
    } else {
        set y0 [expr {min(0.0, $y0)}]
    }
    if {$x1 == $x0} { set x1 [expr {$x0 + 1.0}] }
    if {$y1 == $y0} { set y1 [expr {$y0 + 1.0}] }
    set pw [expr {$width - $left - $right}]
    set ph [expr {$height - $top - $bottom}]
    set sx [list apply {{x x0 x1 left pw} {expr {$left + ($x - $x0) / ($x1 - $x0) * $pw}}}]
    set sy [list apply {{y y0 y1 top ph} {expr {$top + $ph - ($y - $y0) / ($y1 - $y0) * $ph}}}]

    set out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append out "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    append out "<text x=\"$left\" y=\"22\" font-size=\"15\">[escape $title]</text>\n"
    append out "<text x=\"$left\" y=\"40\" fill=\"#555\">[escape $subtitle]</text>\n"

    # Grid and ticks
    foreach v [ticks $x0 $x1] {
        set px [format %.1f [{*}$sx $v $x0 $x1 $left $pw]]
        append out "<line x1=\"$px\" y1=\"$top\" x2=\"$px\" y2=\"[expr {$top + $ph}]\" stroke=\"#ddd\"/>\n"
        append out "<text x=\"$px\" y=\"[expr {$top + $ph + 16}]\" text-anchor=\"middle\">[label $v]</text>\n"
    }
    if {$logy} {
        set yt {}
        for {set d [expr {int($y0)}]} {$d <= int($y1)} {incr d} { lappend yt $d }
    } else {
        set yt [ticks $y0 $y1]
    }
    foreach v $yt {
        set py [format %.1f [{*}$sy $v $y0 $y1 $top $ph]]
        set text [expr {$logy ? [format 1e%d [expr {int(round($v))}]] : [label $v]}]
        append out "<line x1=\"$left\" y1=\"$py\" x2=\"[expr {$left + $pw}]\" y2=\"$py\" stroke=\"#ddd\"/>\n"
        append out "<text x=\"[expr {$left - 6}]\" y=\"[expr {$py + 4}]\" text-anchor=\"end\">$text</text>\n"
    }
    append out "<rect x=\"$left\" y=\"$top\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
    append out "<text x=\"[expr {$left + $pw / 2}]\" y=\"[expr {$height - 16}]\" text-anchor=\"middle\">[escape $xlabel]</text>\n"
    append out "<text transform=\"translate(18 [expr {$top + $ph / 2}]) rotate(-90)\" text-anchor=\"middle\">[escape $ylabel]</text>\n"

    # Curves and legend
    set k 0
    foreach s $series {
        lassign $s name color dash points
        set coords {}
        foreach p $points {
            lassign $p x y
            if {$logy} { set y [expr {log10($y)}] }
            lappend coords "[format %.1f [{*}$sx $x $x0 $x1 $left $pw]],[format %.1f [{*}$sy $y $y0 $y1 $top $ph]]"
        }
        set style "fill=\"none\" stroke=\"$color\" stroke-width=\"1.5\""
        if {$dash ne ""} { append style " stroke-dasharray=\"$dash\"" }
        append out "<polyline $style points=\"[join $coords { }]\"/>\n"
        set ly [expr {$top + 8 + 16 * $k}]
        set lx [expr {$left + $pw + 12}]
        append out "<line x1=\"$lx\" y1=\"$ly\" x2=\"[expr {$lx + 28}]\" y2=\"$ly\" $style/>\n"
        append out "<text x=\"[expr {$lx + 34}]\" y=\"[expr {$ly + 4}]\">[escape $name]</text>\n"
        incr k
    }
    append out "</svg>\n"

    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $out
    close $fh
}
