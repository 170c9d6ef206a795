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
# Figures
# ============================================================================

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

    # Loops: the VBN loop from the IREF node's response to VREF, whose first
    # point must show a negative feedback over 1
    set vbn_points [yt::post::table [file join $folder bias_vbn.txt] 9]
    set closed [list]
    foreach row $vbn_points {
        lassign $row frequency real imaginary
        lappend closed [list $frequency $real $imaginary]
    }
    lassign [loop_margin VBN [yt::post::loop_from_closed $closed]] vbn_margin vbn_crossing

    set vbp_points [yt::post::table [file join $folder bias_vbp.txt] 9]
    set split [list]
    set vbp_branch [list]
    foreach row $vbp_points {
        lassign $row frequency vr vi - pr pi - rr ri
        lappend split [list $frequency $pr $pi $rr $ri]
        lappend vbp_branch [list $frequency $vr $vi $rr $ri]
    }
    lassign [loop_margin VBP [yt::post::loop_from_split $split]] vbp_margin vbp_crossing

    set vbn_branch [list]
    foreach row $vbn_points {
        lassign $row frequency - - - vr vi - ir ii
        lappend vbn_branch [list $frequency $vr $vi $ir $ii]
    }
    dict set result phase_margin_deg     [expr {min($vbn_margin, $vbp_margin)}]
    dict set result phase_margin_vbn_deg $vbn_margin
    dict set result phase_margin_vbp_deg $vbp_margin
    dict set result crossing_vbn_hz      $vbn_crossing
    dict set result crossing_vbp_hz      $vbp_crossing
    dict set result vbn_row_pf [yt::post::capacitance_pf $vbn_branch $vbn_crossing]
    dict set result vbp_row_pf [yt::post::capacitance_pf $vbp_branch $vbp_crossing]

    # VBP that the loop holds with VBN held, VREF swept from 0 V to VDD; a
    # range that reaches an end of the sweep is flagged, since the loop did
    # not run out on that side
    set range [list]
    foreach row [yt::post::table [file join $folder bias_range.txt] 4] {
        lassign $row sweep error - level
        lappend range [list $sweep $error $level]
    }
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

if {[info script] eq $::argv0} {
    yt::post::main bias.tcl yt::bias::figures $argv
}
