# ============================================================================
# make_swing_case.tcl  Writes the swing case log from a bench run
# ============================================================================
#
# Usage, in the project root: tclsh tests/make_swing_case.tcl

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set corner tt_100p
set case   [file join $cases swing_$corner]

# Bench run on the schematic cells
set folder [run_schematic swing_case [deck_body [file join $project benches swing.sp]] $corner]
set log    [read_bytes [file join $folder run.log]]

# Lines kept: the circuit, the analyses and every swing_ line
set kept [list]
foreach line [split $log "\n"] {
    if {[regexp {^(Circuit:|Doing analysis|swing_)} $line]} {
        lappend kept $line
    }
}
if {[llength [lsearch -all -regexp $kept {^swing_ring }]] != 8} {
    error "make_swing_case: the run printed no eight ring lines; see [file join $folder run.log]"
}

# Case log with its header
file mkdir $case
set channel [open [file join $case run.log] w]
puts $channel "* Written by tests/make_swing_case.tcl from a run of benches/swing.sp at $corner on the"
puts $channel "* schematic cells, through run_schematic of tests/helpers.tcl; do not edit. ngspice's"
puts $channel "* other lines are left out but for a few."
puts $channel [join $kept "\n"]
close $channel
puts "make_swing_case: wrote [file join $case run.log]"
