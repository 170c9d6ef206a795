# ============================================================================
# generator.test  Runs of gen/yt.tcl in Magic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A missing Magic or kit fails every test here; none is skipped.
test tools-present {Magic and the kit's Magic set-up are on this machine} -body {
    list [expr {[auto_execok magic] ne ""}] [info exists env(PDK_ROOT)]
} -result {1 1}

# A run that must stop: non-zero exit, the message, and no folder written.
# maker writes the parameter file.
proc refused {name value {maker params_with}} {
    set out [file join [temporary_folder] out_$name]
    lassign [run_generator [$maker $name $value] $out] code output
    return [list $code [yt_lines $output] [file exists $out] [file exists $out.stage]]
}

proc accepted {name value {maker params_with}} {
    set out [file join [temporary_folder] ok_$name]
    lassign [run_generator [$maker $name $value] $out] code output
    set written [llength [glob -nocomplain -directory $out/mag *.mag]]
    file delete -force $out
    return [list $code $written]
}

# Sizes of the room tests, which stand apart from the defaults of
# gen/params.tcl so that a change of those leaves the tests' limits in place.
set room_sizes {
    tail_w   0.60  tail_l   1.00  maj3_tail_w 0.60  pair_w   0.60  pair_l   0.50
    level1_w 0.60  level1_l 0.50  level2_w 0.60  level2_l 0.50
    level3_w 0.60  level3_l 0.50  load_w   0.15  load_l   0.13
    maj3_load_l 0.13
}

# The default file with the room sizes and one value replaced; returns its
# path.
proc sized_with {name value} {
    global project room_sizes
    set sizes [dict replace $room_sizes $name $value]
    set channel [open [file join $project gen params.tcl] r]
    set lines [list]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+)\s} $line -> key] && [dict exists $sizes $key]} {
            set line [format "%-14s %s" $key [dict get $sizes $key]]
        }
        lappend lines $line
    }
    close $channel
    set path [file join [temporary_folder] sized_${name}.params]
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $path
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

# The lower ring names the tallest device in its row: a wide A pair over
# equal B pairs, and wide B pairs over an equal A pair, name each its own
# level, as a wide tail and a wide pair do.
foreach {name inside past reach limit} {
    pair_w   1.06 1.07 3.57 3.56
    level1_w 0.72 0.73 3.57 3.56
    level2_w 0.72 0.73 3.57 3.56
    level3_w 1.41 1.42 7.42 7.41
    tail_w   1.48 1.49 3.57 3.56
    maj3_tail_w 1.14 1.15 3.57 3.56
    load_w   1.45 1.46 6.67 6.66
} {
    test room-past-$name "$name beyond the room of the template stops the run" \
        -body {
        refused $name $past sized_with
    } -result [list 1 "yt: parameter $name: the drawing reaches $reach um,\
                        beyond the template's $limit um" 0 0]

    test room-inside-$name "$name at the room of the template is drawn" \
        -body {
        accepted $name $inside sized_with
    } -result {0 5}
}

# ============================================================================
# Gap between the gate contact and the diffusion contacts
# ============================================================================

# gate_gap is plain Tcl and runs here without Magic. Boxes in nanometres.
source [file join $project gen draw.tcl]

test gate-gap-drain-nearer {the gap is taken to the nearer diffusion contact, the drain} -body {
    ::yt::gate_gap {G {400 70 560 230} D {70 370 230 530} S {810 375 970 535}}
} -result 140

test gate-gap-source-nearer {the gap is taken to the nearer diffusion contact, the source} -body {
    ::yt::gate_gap {G {400 70 560 230} D {70 375 230 535} S {810 370 970 530}}
} -result 140

test gate-gap-top-gate {a gate contact above the diffusion contacts is measured downward} -body {
    ::yt::gate_gap {G {720 1450 2580 1610} D {380 380 540 1240} S {2760 380 2920 1240}}
} -result 210

test gate-gap-garbled {a geometry without a source contact stops the run} -body {
    ::yt::gate_gap {G {400 70 560 230} D {70 370 230 530}}
} -returnCodes error -match glob -result {key "S" not known*}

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
} -result {0 0 15 {}}

# ============================================================================
# Deepest stack
# ============================================================================

# The room that the generator prints for yt_maj3_x1 is measured again from
# its .mag: the VDD rail's lower edge less M1.e less the top of the highest
# ptap1 below mid-height, which is the top of the lower guard ring.
test maj3-room {the maj3 stack fits, and its printed room matches its layout} -body {
    set out [file join [temporary_folder] maj3]
    lassign [run_generator [sized_with level1_w 0.60] $out yt_maj3_x1] code output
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
    lassign [run_generator [sized_with maj3_load_l 5.00] $out yt_maj3_x1] code output
    set channel [open $out/lef/yt_maj3_x1.lef r]
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [read $channel] -> width height
    close $channel
    list $code [expr {$width > 12.48}] $height
} -result {0 1 7.560}

# ============================================================================
# Obstructions added to a written LEF
# ============================================================================

# add_obstruction is plain Tcl and runs here without Magic.
source [file join $project gen views views.tcl]

proc lef_case {text} {
    set path [file join [temporary_folder] obstruction_[incr ::lef_cases].lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test obstruction-into-obs {a block goes first into the OBS that the LEF has} -body {
    set path [lef_case "MACRO c\n  PIN A\n  END A\n  OBS\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n  END\nEND c\n"]
    yt::views::add_obstruction $path c Metal3 0 760 281760 6600
    read_bytes $path
} -result "MACRO c\n  PIN A\n  END A\n  OBS\n      LAYER Metal3 ;\n        RECT 0.000 0.760 281.760 6.600 ;\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n  END\nEND c\n"

test obstruction-new-obs {a LEF without OBS gets one before its END} -body {
    set path [lef_case "MACRO c\n  PIN A\n  END A\nEND c\nEND LIBRARY\n"]
    yt::views::add_obstruction $path c Metal3 0 0 1000 2000
    read_bytes $path
} -result "MACRO c\n  PIN A\n  END A\n  OBS\n      LAYER Metal3 ;\n        RECT 0.000 0.000 1.000 2.000 ;\n  END\nEND c\nEND LIBRARY\n"

test obstruction-no-end {a LEF without the cell's END stops the generator} -body {
    yt::views::add_obstruction [lef_case "MACRO c\n  PIN A\n  END A\n"] c Metal3 0 0 1 1
} -returnCodes error -match glob -result {views: no END c in *}

cleanupTests
