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

# The default file with the names and values given replaced; returns its
# path.
proc defaults_with {args} {
    global project
    set channel [open [file join $project gen params.tcl] r]
    set lines [list]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(\S+)\s} $line -> key] && [dict exists $args $key]} {
            set line [format "%-14s %s" $key [dict get $args $key]]
        }
        lappend lines $line
    }
    close $channel
    set path [file join [temporary_folder] params_[incr ::params_files].params]
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $path
}

# The default file with the room sizes and one value replaced, and any
# further names and values given after it; returns its path.
proc sized_with {name value args} {
    global room_sizes
    return [defaults_with {*}[dict replace $room_sizes $name $value {*}$args]]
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

test run-series-zero {a series count of no finger stops the run} -body {
    refused level2_series 0
} -result {1 {yt: parameter level2_series: 0 is under the minimum of 1} 0 0}

test run-series-fraction {a series count that is no whole number stops the run} -body {
    refused level3_series 1.5
} -result {1 {yt: parameter level3_series: '1.5' is not a whole number} 0 0}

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

# The room sizes with the level of the width named drawn as two fingers in
# series; a finger taller than its room names its level's width.
proc in_series {name value} {
    regexp {^(level[0-9])_} $name -> level
    return [sized_with $name $value ${level}_series 2]
}

foreach {name inside past reach limit} {
    level1_w 0.72 0.73 3.57 3.56
    level2_w 0.72 0.73 3.57 3.56
    level3_w 1.41 1.42 7.42 7.41
} {
    test room-past-series-$name "$name in series beyond the room of the template stops the run" \
        -body {
        refused $name $past in_series
    } -result [list 1 "yt: parameter $name: the drawing reaches $reach um,\
                        beyond the template's $limit um" 0 0]

    test room-inside-series-$name "$name in series at the room of the template is drawn" \
        -body {
        accepted $name $inside in_series
    } -result {0 5}
}

# ============================================================================
# Fingers in series
# ============================================================================

# Magic's flat netlist of a layout, by tests/fault_extract.tcl, into the
# given folder; returns the netlist's path.
proc extracted {layout folder} {
    global env project
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(YT_MAG) $layout
    set env(YT_OUT) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $project tests fault_extract.tcl] < /dev/null 2>@1
    } printed]
    unset env(YT_MAG) env(YT_OUT)
    if {$status || ![regexp -line {^fault_extract: wrote } $printed]} {
        error "generator.test: Magic did not extract $layout"
    }
    return [file join $folder [file rootname [file tail $layout]].spice]
}

# The nMOS of a netlist, each as drain, gate, source, W and L.
proc nmos_devices {path} {
    set devices [list]
    foreach line [split [read_bytes $path] "\n"] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos .* w=(\S+) l=(\S+)} $line \
                 -> drain gate source w l]} {
            lappend devices [list $drain $gate $source $w $l]
        }
    }
    if {[llength $devices] == 0} {
        error "generator.test: no sg13_lv_nmos in $path"
    }
    return $devices
}

# Count of fingers and the sizes on each gate net, in name order, and the
# count of inner nodes: nets of no port name that join the drains and
# sources of exactly two nMOS of one gate net.
proc series_summary {path} {
    set devices [nmos_devices $path]
    set gates [dict create]
    set terminals [dict create]
    foreach device $devices {
        lassign $device drain gate source w l
        dict lappend gates $gate "$w $l"
        dict lappend terminals $drain $gate
        dict lappend terminals $source $gate
    }
    set inner 0
    dict for {net on} $terminals {
        if {[string match a_*# $net] && [llength $on] == 2
                && [lindex $on 0] eq [lindex $on 1]} {
            incr inner
        }
    }
    set fingers [list]
    foreach gate [lsort [dict keys $gates]] {
        lappend fingers $gate [llength [dict get $gates $gate]] \
                        [lsort -unique [dict get $gates $gate]]
    }
    return [list [llength $devices] $fingers $inner]
}

# yt_maj3_x1 at the defaults with two fingers in series at level 1, three at
# level 2 and two at level 3: every finger takes the level's W and L, all
# fingers of a device share its input, and each device has one inner node
# fewer than fingers. Its tail stays one device on VBN.
test series-maj3-extracted {yt_maj3_x1 draws each level as fingers in series} -body {
    set params [defaults_with level1_series 2 level2_series 3 level3_series 2 \
                    level1_w 0.40 level1_l 0.20 level2_w 0.25 level2_l 0.25 \
                    level3_w 0.25 level3_l 0.30 maj3_tail_w 0.62 tail_l 8.00]
    set out [file join [temporary_folder] series_maj3]
    lassign [run_generator $params $out yt_maj3_x1] code output
    set netlist [extracted $out/mag/yt_maj3_x1.mag [file join $out extracted]]
    list $code {*}[series_summary $netlist]
} -result {0 21 {A 2 {{0.4u 0.2u}} A_N 2 {{0.4u 0.2u}} B 6 {{0.25u 0.25u}} B_N 6 {{0.25u 0.25u}}\
    C 2 {{0.25u 0.3u}} C_N 2 {{0.25u 0.3u}} VBN 1 {{0.62u 8u}}} 12}

# Devices of one, one, three and three fingers, the second and fourth
# flipped, drawn alone by tests/series_probe.tcl.
proc series_probe {} {
    global env project
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set out [file join [temporary_folder] series_probe]
    file delete -force $out
    set env(YT_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $project tests series_probe.tcl] < /dev/null 2>@1
    } printed]
    unset env(YT_OUT)
    if {$status || ![regexp -line {^series_probe: wrote } $printed]} {
        error "generator.test: series_probe.tcl failed: [string trim $printed]"
    }
    return $out
}

# Terminal labels of a flattened .mag, as name and point in nanometres.
proc mag_labels {path} {
    set scale 10
    set labels [dict create]
    foreach line [split [read_bytes $path] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {10 * $num / $den}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    return $labels
}

proc inside {box point} {
    lassign $box a b c d
    lassign $point x y
    return [expr {$a <= $x && $x <= $c && $b <= $y && $y <= $d}]
}

# For each device: which side its drain is on, the fingers whose drain and
# source labels lie in the D and S boxes returned, and the fingers whose gate
# labels lie in the G box returned.
test series-flip {flip puts the drain on the right, from the end finger's own drain} -body {
    set out [series_probe]
    set labels [mag_labels [file join $out series_probe.mag]]
    set result [list]
    foreach line [split [string trim [read_bytes [file join $out placed.txt]]] "\n"] {
        lassign $line count flip first last placed
        set drain_x [expr {[lindex [dict get $placed D] 0] + [lindex [dict get $placed D] 2]}]
        set source_x [expr {[lindex [dict get $placed S] 0] + [lindex [dict get $placed S] 2]}]
        set side [expr {$drain_x > $source_x ? "right" : "left"}]
        set found [dict create D {} S {} G {}]
        for {set finger $first} {$finger <= $last} {incr finger} {
            foreach terminal {D S G} {
                if {[inside [dict get $placed $terminal] \
                         [dict get $labels yt_dev_$finger.$terminal]]} {
                    dict lappend found $terminal [expr {$finger - $first + 1}]
                }
            }
        }
        lappend result [list $count $flip $side {*}[dict values $found]]
    }
    set result
} -result {{1 0 left 1 1 1} {1 1 right 1 1 1} {3 0 left 1 3 {1 2 3}} {3 1 right 3 1 {1 2 3}}}

# The same devices extracted: one gate net for each device, and two inner
# nodes in each device of three fingers, each between two fingers only.
test series-probe-extracted {fingers in series share their gate and join at inner nodes} -body {
    set out [series_probe]
    set netlist [extracted [file join $out series_probe.mag] [file join $out extracted]]
    set devices [nmos_devices $netlist]
    set gates [dict create]
    set terminals [dict create]
    foreach device $devices {
        lassign $device drain gate source
        dict incr gates $gate
        dict incr terminals $drain
        dict incr terminals $source
    }
    set shared [llength [lsearch -all [dict values $terminals] 2]]
    list [llength $devices] [lsort -integer [dict values $gates]] \
         [dict size $terminals] $shared
} -result {8 {1 1 3 3} 12 4}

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
