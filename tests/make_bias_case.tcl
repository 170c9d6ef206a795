# ============================================================================
# make_bias_case.tcl  Writes the bias case folder from a bench run
# ============================================================================
#
# Usage, in the project root: tclsh tests/make_bias_case.tcl

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches bias.tcl]

set corner tt_10n
set case   [file join $cases bias_$corner]
set tables {bias_vbn.txt bias_vbp.txt bias_range_down.txt bias_range_up.txt broken_vbp.txt broken_vbn.txt}

# Bench run on the schematic cells, then its broken loops
set folder [run_schematic bias_case [deck_body [file join $project benches bias.sp]] $corner]
yt::bias::post $folder

# Lines kept of the log: the circuit, the analyses and every bias_ line
set kept [list]
foreach line [split [read_bytes [file join $folder run.log]] "\n"] {
    if {[regexp {^(Circuit:|Doing analysis|bias_)} $line]} {
        lappend kept $line
    }
}

# Case files with their headers; the case holds no cells, so that the
# script's entry stops on it before it breaks a loop
set header [list \
    "Written by tests/make_bias_case.tcl from a run of benches/bias.sp at $corner on the" \
    "schematic cells, through run_schematic of tests/helpers.tcl, and the broken loops of" \
    "benches/bias.tcl; do not edit."]
file delete -force $case
file mkdir $case
set channel [open [file join $case run.log] w]
puts $channel [join [lmap line $header {string cat "* " $line}] "\n"]
puts $channel "* ngspice's other lines are left out but for a few."
puts $channel [join $kept "\n"]
close $channel
foreach name $tables {
    set channel [open [file join $case $name] w]
    puts $channel [join [lmap line $header {string cat "# " $line}] "\n"]
    puts -nonewline $channel [read_bytes [file join $folder $name]]
    close $channel
}
puts "make_bias_case: wrote run.log and [join $tables {, }] in $case"
