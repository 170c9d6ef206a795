# ============================================================================
# fault_extract.tcl  GDS and flat Magic netlist of one layout
# ============================================================================
#
# Run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/fault_extract.tcl
# YT_MAG names the .mag file and YT_OUT the output folder, which receives
# CELL.gds, CELL.ext and CELL.spice.

namespace eval yt::extract {}

proc yt::extract::fail {message} {
    puts stderr "fault_extract: $message"
    quit 1 -noprompt
}

proc yt::extract::run {} {
    foreach name {YT_MAG YT_OUT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set path [file normalize $::env(YT_MAG)]
    set out  [file normalize $::env(YT_OUT)]
    set cell [file rootname [file tail $path]]
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    file mkdir $out

    # Remove the outputs of an earlier run first, so that a stale file cannot
    # pass the check at the end for one of this run.
    foreach kind {gds ext spice} {
        file delete [file join $out $cell.$kind]
    }

    # Layout and its GDS
    load $path -silent
    gds write [file join $out $cell.gds]

    # Extraction with every capacitance
    extract path $out
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Flat netlist, ports in the order of the port numbers
    ext2spice default
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice -p $out -o [file join $out $cell.spice]

    # Outputs present
    foreach kind {gds ext spice} {
        if {![file exists [file join $out $cell.$kind]]} {
            error "Magic wrote no $cell.$kind"
        }
    }
    puts "fault_extract: wrote $cell.gds, $cell.ext and $cell.spice to $out"
}

if {[catch {yt::extract::run} message]} {
    yt::extract::fail $message
}
quit -noprompt
