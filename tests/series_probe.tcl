# ============================================================================
# series_probe.tcl  Series devices placed alone, for generator.test
# ============================================================================
#
# Run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/series_probe.tcl
# YT_OUT names the output folder, which receives series_probe.mag, flattened
# with the terminal labels of every finger, and placed.txt, one line for each
# device placed: its count, flip, first and last finger number and the
# geometry that yt::series_device returned.

set yt_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {template.tcl check.tcl draw.tcl} {
    source [file join $yt_root gen $part]
}

namespace eval yt::probe {
    # Count and flip of each device, W and L of one finger
    variable devices {1 0  1 1  3 0  3 1}
    variable size    {0.40 0.20}
}

proc yt::probe::fail {message} {
    puts stderr "series_probe: $message"
    quit 1 -noprompt
}

proc yt::probe::run {} {
    variable devices
    variable size
    if {![info exists ::env(YT_OUT)] || $::env(YT_OUT) eq ""} {
        error "YT_OUT is not set"
    }
    set out [file normalize $::env(YT_OUT)]
    file mkdir $out/scratch
    set ::yt::scratch $out/scratch
    set ::yt::current_cell series_probe_build
    load series_probe_build -silent

    # Devices in a row, 1 um apart
    set lines [list]
    set x 0
    foreach {count flip} $devices {
        set first [expr {$::yt::device_count + 1}]
        set placed [::yt::series_device sg13_lv_nmos {*}$size $count $x 0 bottom $flip]
        lappend lines [list $count $flip $first $::yt::device_count $placed]
        set x [expr {[lindex [dict get $placed bbox] 2] + 1000}]
    }

    # Flattened copy with the fingers' labels
    select top cell
    flatten series_probe
    load series_probe -silent
    save $out/series_probe
    set channel [open $out/placed.txt w]
    puts $channel [join $lines "\n"]
    close $channel
    puts "series_probe: wrote series_probe.mag and placed.txt to $out"
}

if {[catch {yt::probe::run} message]} {
    yt::probe::fail $message
}
quit -noprompt
