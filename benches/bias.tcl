# ============================================================================
# bias.tcl  Figures of the bias bench from its run folder
# ============================================================================
#
# Run by sign-off after each run of benches/bias.sp, in the project root,
# with SIGNOFF_DIR naming the run folder; or as
#   tclsh benches/bias.tcl FOLDER

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval yt::bias {
    variable replica_limit 5.0        ;# mV, row bias_replica_error
    variable tail_cells {b0 b1 m0 m1 m2 m3 m4 m5 m6 m7}
}

# ============================================================================
# Picks
# ============================================================================

# Largest distance in percent of a tail from the reference, over the lines
# tagged with a cell and a current; each cell of tail_cells must be printed
# once.
proc yt::bias::greatest_tail_error {log tag reference} {
    variable tail_cells
    set errors [dict create]
    foreach fields [yt::post::tagged $log $tag 2] {
        lassign $fields cell current
        if {[dict exists $errors $cell]} {
            error "bias: $tag of $cell is printed twice"
        }
        set current [yt::post::number $current "$tag of $cell"]
        dict set errors $cell [expr {abs($current / $reference - 1.0) * 100.0}]
    }
    foreach cell $tail_cells {
        if {![dict exists $errors $cell]} {
            error "bias: no $tag is printed for $cell"
        }
    }
    return [lindex [yt::post::greatest $errors] 1]
}

# Least margin of a loop gain whose first point must be a negative feedback
# over 1, and its crossing.
proc yt::bias::loop_margin {name loop} {
    if {[lindex $loop 0 1] <= 1.0} {
        error "bias: the $name loop gain is [lindex $loop 0 1] at [lindex $loop 0 0] Hz, not a negative feedback over 1"
    }
    return [yt::post::phase_margin $loop]
}

# ============================================================================
# VBP loop, broken at the replica loads' gates
# ============================================================================

# The VBP loop closes inside yt_bias, where VBP drives the replica loads, so
# the split of a test current at the VBP pin counts the cell's own
# capacitance on VBP as part of the amplifier and reads the margin high. A
# copy of the run's deck takes yt_bias with the replica loads' gates on a
# port of their own, which keeps the DC of VBP through a huge inductor and
# takes a test voltage through a huge capacitor; T = -v(vbp) / v(brkp).

# The subcircuit yt_bias of the cells' text, with continuation lines joined,
# as its .subckt words, its body lines and its .ends words. Cells without
# yt_bias, with two of them or without the .ends stop the script.
proc yt::bias::bias_subckt {text} {
    set header {}
    set body [list]
    set ends {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [string equal -nocase [lindex $words 0] .subckt]
                && [lindex $words 1] eq "yt_bias"} {
            if {$header ne ""} {
                error "bias: the cells hold the subcircuit yt_bias twice"
            }
            set header $words
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set ends $words
            set inside 0
            continue
        }
        lappend body $line
    }
    if {$header eq ""} {
        error "bias: the cells hold no subcircuit yt_bias"
    }
    if {$inside} {
        error "bias: the subcircuit yt_bias has no .ends"
    }
    return [list $header $body $ends]
}

# The cells' text with a copy of yt_bias, yt_bias_broken, whose replica
# loads (pMOS on VBP with a drain or source on R2) have their gate on BRKP.
# A dummy of each load keeps its gate on VBP, with its drain and well on a
# copy of R2 from a voltage source, so that VBP still carries the loads' gate
# capacitance and its Miller part.
proc yt::bias::broken_cells {text} {
    lassign [bias_subckt $text] header body ends
    set result [list [join [concat .subckt yt_bias_broken [lrange $header 2 end] BRKP] " "]]
    set count 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6
                && [string equal -nocase [lindex $words 5] sg13_lv_pmos]
                && [string equal -nocase [lindex $words 2] VBP]
                && ([string equal -nocase [lindex $words 1] R2]
                    || [string equal -nocase [lindex $words 3] R2])} {
            set dummy [lmap word $words {
                expr {[string equal -nocase $word R2] ? "R2_COPY" : $word}
            }]
            lset dummy 0 "[lindex $dummy 0]_DUMMY"
            lappend result [join $dummy " "]
            set line [join [lreplace $words 2 2 BRKP] " "]
            incr count
        }
        lappend result $line
    }
    if {$count == 0} {
        error "bias: yt_bias holds no replica load, a pMOS from R2 with its gate on VBP"
    }
    lappend result "E_R2_COPY R2_COPY 0 R2 0 1" [join $ends " "]
    return "$text\n* yt_bias with its replica loads' gates on BRKP\n[join $result "\n"]\n"
}

# The run's deck with the broken cell in place of XBIAS and a control block
# of its own.
proc yt::bias::broken_deck {text} {
    return [copied_deck $text cells_broken.spice \
                "XBIAS\\1brkp yt_bias_broken\nLBRK brkp vbp 1e15\nCBRK brkp vtest 1e6\nVBRK vtest 0 dc 0 ac 1" \
                "op\nac dec 20 1e-2 1e8\nlet loop = -v(vbp) / v(brkp)\nwrdata broken_vbp.txt loop"]
}

# ============================================================================
# VBN loop, broken at the gate of the regulator's input MN1
# ============================================================================

# The closed-loop response of the IREF node to VREF gives the loop gain as
# H / (1 - H) only while MN2 is the one path from VREF to that node; MA2,
# MSU and the VBP loop take VREF there too, and where H exceeds 1 the formula
# turns a large loop gain negative. A copy of the run's deck therefore takes
# yt_bias with the gate of MN1 on a port of its own, which keeps the DC of
# the IREF node through a huge inductor and takes a test voltage through a
# huge capacitor; T = -v(IREF) / v(BRKN), positive at low frequency.

# The cells' text with a copy of yt_bias, yt_bias_vbn, whose regulator input
# MN1 has its gate on BRKN. An extracted netlist numbers its devices afresh,
# so MN1 is found by its terminals, as the one sg13_lv_nmos whose gate is on
# IREF. A dummy of MN1 keeps its gate on IREF, with its drain and source on
# copies of their nets from voltage sources, so that the IREF node still
# carries MN1's gate capacitance and its Miller part.
proc yt::bias::regulator_cells {text} {
    lassign [bias_subckt $text] header body ends
    set result [list [join [concat .subckt yt_bias_vbn [lrange $header 2 end] BRKN] " "]]
    set inputs [list]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -exact -nocase $words sg13_lv_nmos]
        if {$model > 0} {
            if {$model != 5 || ![string match -nocase {[xm]*} [lindex $words 0]]} {
                error "bias: yt_bias holds a sg13_lv_nmos line that is not a device on four nets: '[string trim $line]'"
            }
            if {[string equal -nocase [lindex $words 2] IREF]} {
                lappend inputs [llength $result] $words
            }
        }
        lappend result $line
    }
    if {[llength $inputs] == 0} {
        error "bias: yt_bias holds no regulator input MN1, a sg13_lv_nmos with its gate on IREF"
    }
    if {[llength $inputs] > 2} {
        set names [lmap {index words} $inputs {lindex $words 0}]
        error "bias: yt_bias holds [expr {[llength $inputs] / 2}] sg13_lv_nmos with their gate on IREF ([join $names {, }]), not one regulator input MN1"
    }

    # Input on BRKN, its dummy on IREF and copies of its drain and source
    lassign $inputs index words
    lset result $index [join [lreplace $words 2 2 BRKN] " "]
    set copies [lsort -unique -dictionary [list [lindex $words 1] [lindex $words 3]]]
    set dummy $words
    foreach position {1 3 4} {
        if {[lsearch -exact -nocase $copies [lindex $words $position]] >= 0} {
            lset dummy $position "[lindex $words $position]_COPY"
        }
    }
    lset dummy 0 "[lindex $words 0]_DUMMY"
    lappend result [join $dummy " "]
    foreach net $copies {
        lappend result "E_${net}_COPY ${net}_COPY 0 $net 0 1"
    }
    if {[llength $ends] > 1} {
        set ends [list [lindex $ends 0] yt_bias_vbn]
    }
    lappend result [join $ends " "]
    return "$text\n* yt_bias with the gate of its regulator input on BRKN\n[join $result "\n"]\n"
}

# The run's deck with the copy in place of XBIAS, its IREF node feeding the
# break, and a control block of its own.
proc yt::bias::regulator_deck {text} {
    if {![regexp -nocase -line {^XBIAS\s+(\S+)\s.*\syt_bias\s*$} $text -> iref]} {
        error "bias: the deck has no instance XBIAS of yt_bias"
    }
    return [copied_deck $text cells_vbn.spice \
                "XBIAS\\1brkn yt_bias_vbn\nLBRKN brkn $iref 1e15\nCBRKN brkn vtestn 1e6\nVBRKN vtestn 0 dc 0 ac 1" \
                "op\nac dec 20 1e-2 1e8\nlet loop = -v($iref) / v(brkn)\nwrdata broken_vbn.txt loop"]
}

# ============================================================================
# Copies of the run's deck and their runs
# ============================================================================

# The run's deck with the cells' include, the instance XBIAS and the control
# block replaced; \1 in the instance stands for the nets of XBIAS.
proc yt::bias::copied_deck {text cells instance control} {
    set start [string first ".control" $text]
    if {$start < 0} {
        error "bias: the deck has no .control block"
    }
    set deck [string range $text 0 [expr {$start - 1}]]
    if {![regsub -nocase -line {^(\.include\s+)cells\.spice\s*$} $deck "\\1$cells" deck]} {
        error "bias: the deck does not include cells.spice"
    }
    if {[regsub -nocase -line {^XBIAS(\s.*\s)yt_bias\s*$} $deck $instance deck] != 1} {
        error "bias: the deck has no instance XBIAS of yt_bias"
    }
    return "$deck.control\n$control\n.endc\n.end\n"
}

# Runs one broken loop in the run folder, on one thread: writes its cells
# and deck, runs ngspice into the log and leaves the table that the deck
# writes.
proc yt::bias::run_broken {folder loop cells cells_text deck deck_text log table} {
    # Cells and deck
    foreach {name text} [list $cells $cells_text $deck $deck_text] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    # The kit's start-up file loads its device models; a folder that has a
    # start-up file of its own keeps it.
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "bias: PDK_ROOT is not set, so the broken $loop loop has no device models"
        }
        set kit [yt::post::read_text \
                     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
        set channel [open $init w]
        puts $channel "$kit\nset num_threads=1"
        close $channel
    }

    # Run on one thread, the table of an earlier run removed first
    file delete -force [file join $folder $table]
    if {[catch {exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$folder \
                    sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log} message]} {
        error "bias: ngspice on the broken $loop loop failed: $message"
    }
    yt::post::read_log [file join $folder $log]
}

# The VBP loop into broken_vbp.txt, its log broken.log.
proc yt::bias::break_vbp {folder} {
    set cells [yt::post::read_text [file join $folder cells.spice]]
    set deck  [yt::post::read_text [file join $folder run.sp]]
    run_broken $folder VBP cells_broken.spice [broken_cells $cells] \
        broken.sp [broken_deck $deck] broken.log broken_vbp.txt
}

# The VBN loop into broken_vbn.txt, its log broken_vbn.log.
proc yt::bias::break_vbn {folder} {
    set cells [yt::post::read_text [file join $folder cells.spice]]
    set deck  [yt::post::read_text [file join $folder run.sp]]
    run_broken $folder VBN cells_vbn.spice [regulator_cells $cells] \
        broken_vbn.sp [regulator_deck $deck] broken_vbn.log broken_vbn.txt
}

# ============================================================================
# Figures
# ============================================================================

# The VBP range sweep in rising VREF: the sweep down from the operating
# point reversed, then the sweep up without its first point, which both
# sweeps share.
proc yt::bias::range_points {folder} {
    set down [list]
    foreach row [yt::post::table [file join $folder bias_range_down.txt] 4] {
        lassign $row sweep error - level
        set down [linsert $down 0 [list $sweep $error $level]]
    }
    set up [list]
    foreach row [yt::post::table [file join $folder bias_range_up.txt] 4] {
        lassign $row sweep error - level
        lappend up [list $sweep $error $level]
    }
    if {abs([lindex $down end 0] - [lindex $up 0 0]) > 1e-9} {
        error "bias: the range sweeps start at [lindex $down end 0] V and [lindex $up 0 0] V"
    }
    return [concat $down [lrange $up 1 end]]
}

# Every figure of one run folder, as a dict in print order.
proc yt::bias::figures {folder} {
    variable replica_limit
    set log [yt::post::read_log [file join $folder run.log]]
    set result [dict create]

    # Operating point
    set supply  [yt::post::single $log bias_vdd_v]
    set iref    [yt::post::single $log bias_iref_a]
    set vbp     [yt::post::single $log bias_vbp_v]
    set replica [yt::post::single $log bias_replica_mv]
    if {$iref <= 0} {
        error "bias: IREF is $iref A"
    }
    dict set result replica_error_mv [expr {abs($replica)}]
    dict set result vbp_headroom_mv  [expr {1000.0 * min($vbp, $supply - $vbp)}]
    dict set result vbp_v            $vbp
    dict set result vbn_v            [yt::post::single $log bias_vbn_v]

    # Own current of the cell, IREF included, in units of ISS
    set own [yt::post::single $log bias_supply_a]
    if {$own <= 0} {
        error "bias: the cell draws $own A from its supply"
    }
    dict set result current_iss [expr {($own + $iref) / $iref}]

    # Tails, each cell once
    dict set result tail_error_pct [greatest_tail_error $log bias_tail $iref]

    # Loops, each broken inside a copy of the cell, whose first point must
    # show a negative feedback over 1, and the split at the VBP pin
    lassign [loop_margin VBN [yt::post::table [file join $folder broken_vbn.txt] 3]] \
        vbn_margin vbn_crossing

    set vbp_points [yt::post::table [file join $folder bias_vbp.txt] 9]
    set split [list]
    set vbp_branch [list]
    foreach row $vbp_points {
        lassign $row frequency vr vi - pr pi - rr ri
        lappend split [list $frequency $pr $pi $rr $ri]
        lappend vbp_branch [list $frequency $vr $vi $rr $ri]
    }
    lassign [loop_margin VBP [yt::post::loop_from_split $split]] split_margin split_crossing
    lassign [loop_margin VBP [yt::post::table [file join $folder broken_vbp.txt] 3]] \
        vbp_margin vbp_crossing

    # Row on each track at its loop's crossing
    set vbn_branch [list]
    foreach row [yt::post::table [file join $folder bias_vbn.txt] 6] {
        lassign $row frequency vr vi - ir ii
        lappend vbn_branch [list $frequency $vr $vi $ir $ii]
    }
    dict set result phase_margin_deg     [expr {min($vbn_margin, $vbp_margin)}]
    dict set result phase_margin_vbn_deg $vbn_margin
    dict set result phase_margin_vbp_deg $vbp_margin
    dict set result phase_margin_pin_deg $split_margin
    dict set result crossing_vbn_hz      $vbn_crossing
    dict set result crossing_vbp_hz      $vbp_crossing
    dict set result vbn_row_pf [yt::post::capacitance_pf $vbn_branch $vbn_crossing]
    dict set result vbp_row_pf [yt::post::capacitance_pf $vbp_branch $vbp_crossing]

    # VBP that the loop holds with VBN held, VREF swept from 0 V to VDD; a
    # range that reaches an end of the sweep is flagged, since the loop did
    # not run out on that side
    set range [range_points $folder]
    lassign [yt::post::held_range $range [expr {$supply - 0.15}] $replica_limit] least greatest open
    dict set result vbp_least_v    $least
    dict set result vbp_greatest_v $greatest
    dict set result vbp_held_to_end $open

    # Start-up after 1000 delays: the replica error, the tails against ISS
    # and VBN against the operating point's
    set delay   [yt::post::single $log bias_delay_s]
    set settled [yt::post::single $log bias_settled_s]
    set stop    [yt::post::single $log bias_stop_s]
    if {$delay <= 0 || $settled > $stop} {
        error "bias: the delay of $delay s gives a start-up run that ends at $stop s, before $settled s"
    }
    dict set result delay_ns         [expr {$delay * 1e9}]
    dict set result startup_error_mv [expr {abs([yt::post::single $log bias_startup_mv])}]
    dict set result startup_vbn_mv   [expr {1000.0 * ([yt::post::single $log bias_startup_vbn_v] \
                                                      - [dict get $result vbn_v])}]
    dict set result startup_tail_error_pct [greatest_tail_error $log bias_startup_tail $iref]
    return $result
}

# ============================================================================
# Entry
# ============================================================================

# The broken loops first, then every figure of the folder.
proc yt::bias::post {folder} {
    break_vbp $folder
    break_vbn $folder
    return [figures $folder]
}

if {[info script] eq $::argv0} {
    yt::post::main bias.tcl yt::bias::post $argv
}
