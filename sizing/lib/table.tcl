#---------------------------------------------------------------
# table.tcl --- CSV tables and worst-corner picks of the studies
#---------------------------------------------------------------
namespace eval table {}

# Writes ROWS (lists) under HEADER, NOTE as the first line
proc table::write {path header rows note} {
    foreach row $rows {
        if {[llength $row] != [llength $header]} { error "table: a row of $path has [llength $row] fields, the header [llength $header]" }
    }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "# $note"
    puts $fh [join $header ,]
    foreach row $rows { puts $fh [join $row ,] }
    close $fh
}

# Rows of a CSV as dicts keyed by its header; a short, long or non-numeric
# row fails, naming the file and line. TEXT lists the text columns.
proc table::read {path {text {corner}}} {
    if {![file readable $path]} { error "table: no file $path" }
    set fh [open $path r]
    set lines [split [::read $fh] \n]
    close $fh
    set header ""
    set rows {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} {
            error "table: $path line $lineno: [llength $fields] fields, the header has [llength $header]"
        }
        set row [dict create]
        foreach key $header value $fields {
            if {$key ni $text && ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "table: $path line $lineno: $key '$value' is not a number"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {$header eq ""} { error "table: $path holds no header" }
    return $rows
}

# The row of ROWS (dicts) whose KEY is greatest (max) or least (min)
# A tie keeps the first; a missing or non-numeric KEY fails.
proc table::worst {rows key sense} {
    if {$sense ni {max min}} { error "table: sense '$sense' is not max or min" }
    if {![llength $rows]} { error "table: no rows to pick the $sense of $key from" }
    set best ""
    foreach row $rows {
        if {![dict exists $row $key]} { error "table: a row has no $key" }
        set v [dict get $row $key]
        if {![string is double -strict $v]} { error "table: $key '$v' is not a number" }
        if {$best eq "" || ($sense eq "max" ? $v > [dict get $best $key] : $v < [dict get $best $key])} {
            set best $row
        }
    }
    return $best
}

# 1 when LOW <= VALUE <= HIGH, else 0; a bound may be empty for none
proc table::inside {value low high} {
    if {![string is double -strict $value]} { error "table: value '$value' is not a number" }
    if {$low ne "" && $value < $low} { return 0 }
    if {$high ne "" && $value > $high} { return 0 }
    return 1
}

# Mean and sample standard deviation of VALUES (at least two)
proc table::stats {values} {
    set n [llength $values]
    if {$n < 2} { error "table: $n value(s), a spread needs two" }
    foreach v $values { if {![string is double -strict $v]} { error "table: value '$v' is not a number" } }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / ($n - 1))}]]
}
