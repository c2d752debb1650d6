#---------------------------------------------------------------
# test_wires.tcl --- stand-in LVS of device-less cells
#---------------------------------------------------------------
source [file join $t::root lib rostercells check wires.tcl]
set fx [file join $t::root tests cases wires]

proc wires_verdict {ext sch} {
    set fx [file join $t::root tests cases wires]
    if {[catch {rostercells::check::wire_cell guard_edge_n [file join $fx $ext] [file join $fx $sch]} p]} {
        return [list error $p]
    }
    return [expr {[llength $p] ? [list fail $p] : "pass"}]
}

t::check "wires: extracted piece with wiring caps only matches an empty schematic" {
    t::expect_equal [wires_verdict ext_ok.spice sch_ok.spice] pass
}
foreach {ext sch what} {
    ext_device.spice    sch_ok.spice     "a transistor in the layout"
    ext_resistor.spice  sch_ok.spice     "a resistor between two nets in the layout"
    ext_ok.spice        sch_device.spice "a device in the schematic"
    ext_twoports.spice  sch_ok.spice     "a second port (the piece in two nets)"
} {
    t::check "wires: $what fails" {
        t::expect_equal [lindex [wires_verdict $ext $sch] 0] fail
    }
}
foreach {ext what} {
    ext_noends.spice     "a subcircuit with no .ends"
    ext_garbled.spice    "an unparsed line"
    ext_othercell.spice  "no subcircuit of the cell's name"
    no_such_file.spice   "a missing file"
} {
    t::check "wires: $what is an error, never a pass" {
        t::expect_equal [lindex [wires_verdict $ext sch_ok.spice] 0] error
    }
}
t::check "wires: the command line exits 1 on a failure" {
    set rc [catch {exec tclsh [file join $t::root lib rostercells check wires.tcl] guard_edge_n \
        [file join $fx ext_device.spice] [file join $fx sch_ok.spice]} out]
    t::expect_equal $rc 1 "return code ($out)"
}
