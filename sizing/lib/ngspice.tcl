#---------------------------------------------------------------
# ngspice.tcl --- decks, parallel batch runs, printed values
#---------------------------------------------------------------
namespace eval sizing {
    variable pdk      [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable workers  4
    variable timeout  600
}

#---------------------------------------------------------------
# Corners
#---------------------------------------------------------------

# Model header of a corner, as signoff writes it
#   PROCESS tt ss ff sf fs; RES and CAP typical, high or low; SEED a
#   mismatch sample (1, 2, ...), or empty for none
proc sizing::corner_header {process temp {res typical} {cap typical} {seed ""}} {
    variable pdk
    if {$process ni {tt ss ff sf fs}} { error "sizing: process '$process' is not tt ss ff sf fs" }
    if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?$} $temp]} { error "sizing: temperature '$temp' is not a number" }
    foreach {what v} [list res $res cap $cap] {
        if {$v ni {typical high low}} { error "sizing: $what '$v' is not typical, high or low" }
    }
    set dir [file join $pdk sky130A libs.tech combined]
    if {![file isdirectory $dir]} { error "sizing: no models under $dir" }
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} { error "sizing: seed '$seed' is not a sample number (1, 2, ...)" }
    set out "* $process, $temp C, res $res, cap $cap[expr {$seed eq "" ? "" : ", mismatch sample $seed"}]\n"
    append out ".param MC_MM_SWITCH=[expr {$seed eq "" ? 0 : 1}]\n.param MC_PR_SWITCH=0\n"
    foreach p {corner_factor process_mc_factor mismatch_factor} { append out ".param $p=1\n" }
    # Parameter files name the typical case nom, rescap files typical
    set pres [expr {$res eq "typical" ? "nom" : $res}]
    set pcap [expr {$cap eq "typical" ? "nom" : $cap}]
    set lines [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$pres.spice \
        continuous/parameters_cap_$pcap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_${cap}.spice \
        rescap/res_${res}__cap_${cap}__lin.spice]
    foreach f $lines {
        set path [file join $dir $f]
        if {![file readable $path]} { error "sizing: no model file $path" }
        append out ".include $path\n"
    }
    append out ".option seed=[expr {$seed eq "" ? 1 : $seed}]\n.temp $temp\n"
    return $out
}

# The 15 corners: {name process temp res cap}
proc sizing::corners {} {
    set out {}
    foreach {process res cap} {tt typical typical ss high high ff low low sf typical typical fs typical typical} {
        foreach {tag temp} {m40 -40 27 27 125 125} {
            lappend out [list ${process}_$tag $process $temp $res $cap]
        }
    }
    return $out
}

# Model header of a named corner of the list (tt_27, ss_125, ...)
proc sizing::corner {name {seed ""}} {
    foreach c [corners] {
        if {[lindex $c 0] eq $name} { return [corner_header {*}[lrange $c 1 end] $seed] }
    }
    error "sizing: corner '$name' is not one of the 15 ([join [lmap c [corners] {lindex $c 0}] { }])"
}

#---------------------------------------------------------------
# Runs
#---------------------------------------------------------------

# Runs JOBS, a list of {name deck-text}, on a fixed number of workers
# Worker k runs its jobs one after the other in ROOT/wk, one ngspice
# thread each. Returns a dict name -> stdout. A failed or timed-out run,
# or one that printed an ngspice error, is an error naming its deck.
proc sizing::run_all {jobs root {workers ""}} {
    variable timeout
    if {$workers eq ""} { set workers $sizing::workers }
    if {![string is integer -strict $workers] || $workers < 1} { error "sizing: workers '$workers' is not a count" }
    if {![llength [auto_execok ngspice]]} { error "sizing: ngspice is not installed" }
    if {[string trim $root] eq "" || [file normalize $root] eq "/"} { error "sizing: run folder '$root' is not a folder to clear" }
    file delete -force $root
    set names {}
    set checked {}
    foreach job $jobs {
        lassign $job name text
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "sizing: job name '$name' is not a file name" }
        if {$name in $names} { error "sizing: job $name given twice" }
        lappend names $name
        lappend checked [list $name [one_thread $name $text]]
    }

    # Deal the jobs to the workers
    set queues [dict create]
    set k 0
    foreach job $checked {
        dict lappend queues [expr {$k % $workers}] $job
        incr k
    }

    # One shell script a worker
    set pipes {}
    dict for {w queue} $queues {
        set dir [file join $root w$w]
        file mkdir $dir
        set script ""
        foreach job $queue {
            lassign $job name text
            set fh [open [file join $dir $name.sp] w]
            puts $fh $text
            close $fh
            append script "timeout $timeout ngspice -b $name.sp > $name.out 2>&1; echo \$? > $name.rc\n"
        }
        set fh [open [file join $dir run.sh] w]
        puts $fh $script
        close $fh
        # HOME is the run folder, so no user's .spiceinit changes a run
        set here [file normalize $dir]
        lappend pipes [open "|sh -c [list "cd '$here' && HOME='$here' OMP_NUM_THREADS=1 sh run.sh"]" r]
    }
    foreach p $pipes {
        read $p
        if {[catch {close $p} msg]} { error "sizing: a worker failed: $msg" }
    }

    # Collect
    set out [dict create]
    dict for {w queue} $queues {
        set dir [file join $root w$w]
        foreach job $queue {
            set name [lindex $job 0]
            set deck [file join $dir $name.sp]
            if {![file readable [file join $dir $name.rc]]} { error "sizing: $deck left no exit code" }
            set rc [string trim [slurp [file join $dir $name.rc]]]
            set text [slurp [file join $dir $name.out]]
            set bad [fault $text]
            if {$rc ne "0"} {
                set why [expr {$bad ne "" ? "'$bad'" : [join [lrange [split $text \n] end-5 end] { | }]}]
                error "sizing: $deck: ngspice exit $rc[expr {$rc eq "124" ? " (timed out)" : ""}]: $why"
            }
            if {$bad ne ""} {
                error "sizing: $deck: ngspice printed '$bad'"
            }
            dict set out $name $text
        }
    }
    return $out
}

# The first line of an ngspice log that voids the run, or empty
# A singular matrix met during gmin or source stepping is the stepping's
# own business when the stepping then completes, and so is a range error
# in a res_xhigh_po body's expression (the card's voltage term, at the
# far voltages a step visits); without that line either voids the run.
proc sizing::fault {text} {
    set pending ""
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        set next [string trim [lindex $lines [expr {$i + 1}]]]
        if {[regexp {^Error: .* out of range for } $line] && [regexp {^in line b\.\S*brbody$} $next]} {
            if {$pending eq ""} { set pending $line }
            incr i
            continue
        }
        if {[regexp {^(Error|ERROR)} $line]
            || [regexp {Timestep too small|simulation\(s\) aborted|simulation aborted|iteration limit reached|No Convergence} $line]} {
            return $line
        }
        if {[regexp {stepping completed|Transient op finished successfully} $line] && $pending ne ""} { set pending "" }
        if {[regexp {singular matrix} $line] && $pending eq ""} { set pending $line }
    }
    return $pending
}

# TEXT with one ngspice thread: the line goes in after .control when missing
# ngspice starts two threads when the deck does not say otherwise, whatever
# OMP_NUM_THREADS holds.
proc sizing::one_thread {name text} {
    if {[string trim $text] eq ""} { error "sizing: job $name has an empty deck" }
    set lines [split $text \n]
    set control [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    if {$control < 0} { error "sizing: deck $name has no .control section to print its values" }
    set given [lsearch -inline -regexp $lines {(?i)^\s*set\s+num_threads\s*=}]
    if {$given ne ""} {
        if {![regexp {(?i)^\s*set\s+num_threads\s*=\s*1\s*$} $given]} { error "sizing: deck $name asks for '[string trim $given]', runs take one thread" }
        return $text
    }
    return [join [linsert $lines [expr {$control + 1}] "set num_threads = 1"] \n]
}

proc sizing::slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

#---------------------------------------------------------------
# Values
#---------------------------------------------------------------

# Values printed as "@ KEY = NUMBER" lines; DECK names the run in errors
# A line that begins with @ and does not parse is an error, never skipped.
proc sizing::values {text deck} {
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[string index $line 0] ne "@"} continue
        # Decimal numbers only: Tcl would also take nan, inf and 0x10
        if {![regexp {^@\s*([A-Za-z_][A-Za-z0-9_.:]*)\s*=\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)$} $line -> key value]
            || ![string is double -strict $value] || abs(double($value)) > 1e300} {
            error "sizing: $deck line $n: unparsed value line '$line'"
        }
        if {[dict exists $out $key]} { error "sizing: $deck line $n: $key printed twice" }
        dict set out $key [expr {double($value)}]
    }
    return $out
}

# One value of VALUES; a missing key is an error naming the deck
proc sizing::value {values key deck} {
    if {![dict exists $values $key]} { error "sizing: $deck printed no value $key" }
    return [dict get $values $key]
}
