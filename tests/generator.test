# ============================================================================
# generator.test  Runs of gen/yt.tcl in Magic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A missing Magic or kit fails every test here; none is skipped.
test tools-present {Magic and the kit's Magic set-up are on this machine} -body {
    list [expr {[auto_execok magic] ne ""}] [info exists env(PDK_ROOT)]
} -result {1 1}

# A run that must stop: non-zero exit, the message, and no folder written.
proc refused {name value} {
    set out [file join [temporary_folder] out_$name]
    lassign [run_generator [params_with $name $value] $out] code output
    return [list $code [yt_lines $output] [file exists $out] [file exists $out.stage]]
}

proc accepted {name value} {
    set out [file join [temporary_folder] ok_$name]
    lassign [run_generator [params_with $name $value] $out] code output
    set written [llength [glob -nocomplain -directory $out/mag *.mag]]
    file delete -force $out
    return [list $code $written]
}

# ============================================================================
# Parameters that stop the run before anything is written
# ============================================================================

test run-under-minimum {a width under the minimum stops the run and writes nothing} -body {
    refused pair_w 0.145
} -result {1 {yt: parameter pair_w: 0.145 um is under the minimum of 0.15 um} 0 0}

test run-off-grid {a length off the grid stops the run and writes nothing} -body {
    refused load_l 0.132
} -result {1 {yt: parameter load_l: 0.132 um is off the 0.005 um grid} 0 0}

test run-too-deep {a stack deeper than the template stops the run} -body {
    refused stack_depth 4
} -result {1 {yt: parameter stack_depth: 4 levels are deeper than the template holds (3)} 0 0}

test run-copy-spacing {a copy spacing under 5.0 um stops the run} -body {
    refused copy_spacing 4.995
} -result {1 {yt: parameter copy_spacing: 4.995 um is under the minimum of 5.0 um} 0 0}

test run-not-number {a value that is not a number stops the run} -body {
    refused guard_width wide
} -result {1 {yt: parameter guard_width: 'wide' is not a number} 0 0}

test run-garbled {a garbled parameter file stops the run and writes nothing} -body {
    set out [file join [temporary_folder] out_garbled]
    lassign [run_generator [file join $cases garbled_command.params] $out] code output
    list $code [string match "yt: params: line 2 of *" [yt_lines $output]] [file exists $out]
} -result {1 1 0}

# ============================================================================
# Room in the template, just past and just inside
# ============================================================================

foreach {name inside past reach limit} {
    pair_w 0.72 0.725 3.57 3.56
    tail_w 1.14 1.145 3.57 3.56
    load_w 1.45 1.455 6.67 6.66
} {
    test room-past-$name "$name beyond the room of the template stops the run" \
        -body {
        refused $name $past
    } -result [list 1 "yt: parameter $name: the drawing reaches $reach um,\
                        beyond the template's $limit um" 0 0]

    test room-inside-$name "$name at the room of the template is drawn" \
        -body {
        accepted $name $inside
    } -result {0 4}
}

# ============================================================================
# Determinism
# ============================================================================

test deterministic {two runs give byte-equal views} -body {
    set first  [file join [temporary_folder] first]
    set second [file join [temporary_folder] second]
    set params [file join $project gen params.tcl]
    lassign [run_generator $params $first] code1
    lassign [run_generator $params $second] code2
    set differ [list]
    set count 0
    foreach path [lsort [glob -directory $first */*]] {
        set other [file join $second [file tail [file dirname $path]] [file tail $path]]
        incr count
        if {![file exists $other] || [read_bytes $path] ne [read_bytes $other]} {
            lappend differ $path
        }
    }
    list $code1 $code2 $count $differ
} -result {0 0 12 {}}

# ============================================================================
# Deepest stack
# ============================================================================

# The room that the generator prints for yt_maj3_x1 is measured again from
# its .mag: the VDD rail's lower edge less M1.e less the top of the highest
# ptap1 below mid-height, which is the top of the lower guard ring.
test maj3-room {the maj3 stack fits, and its printed room matches its layout} -body {
    set out [file join [temporary_folder] maj3]
    lassign [run_generator [file join $project gen params.tcl] $out yt_maj3_x1] code output
    regexp {yt_maj3_x1 under the VDD rail (-?[0-9.]+) um} $output -> printed
    set scale 5
    set layer ""
    set ring_top 0
    set channel [open $out/mag/yt_maj3_x1.mag r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "ptapdiff" && [regexp {^rect \S+ \S+ \S+ (\S+)} $line -> top]} {
            set top [expr {$top * $scale}]
            if {$top < 3780 && $top > $ring_top} {set ring_top $top}
        }
    }
    close $channel
    set measured [expr {(3780 - 220 - 220 - $ring_top) / 1000.0}]
    list $code $printed [expr {abs($printed - $measured) < 0.001}]
} -result {0 0.12 1}

test maj3-long-load {a long load widens yt_maj3_x1 and keeps its height} -body {
    set out [file join [temporary_folder] maj3_long]
    lassign [run_generator [params_with load_l 5.0] $out yt_maj3_x1] code output
    set channel [open $out/lef/yt_maj3_x1.lef r]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [read $channel] -> width height
    close $channel
    list $code [expr {$width > 12.48}] $height
} -result {0 1 7.560}

cleanupTests
