# ============================================================================
# swing.tcl  Figures of the swing bench from its run folder
# ============================================================================
#
# Run by sign-off after each run of benches/swing.sp, in the project root,
# with SIGNOFF_DIR naming the run folder; or as
#   tclsh benches/swing.tcl FOLDER

source [file join [file dirname [file normalize [info script]]] post.tcl]

namespace eval yt::swing {
    variable target  150.0             ;# mV, the bias target
    variable cells   {b0 b1 m0 m1 m2 m3 m4 m5 m6 m7}
    variable buffers {b0 b1}
    variable slopes  {pair level1 level2 level3}
    variable rings   {buf0 buf1 maj3a0 maj3a1 maj3b0 maj3b1 maj3c0 maj3c1}
    variable settled 0.1               ;# mV, a ring's largest move over the second half of its run
}

# Settled swing in mV of each self-fed ring, from its lines of the form
# swing_ring NAME SETTLED MIDDLE in volts, each ring once. A ring that moved
# more than the settling limit between the middle and the end of its run is
# an error, since its level is not yet the one it settles to.
proc yt::swing::ring_swings {log} {
    variable rings
    variable settled
    set swings [dict create]
    foreach fields [yt::post::tagged $log swing_ring 3] {
        lassign $fields ring value middle
        if {$ring ni $rings} {
            error "swing: '$ring' is no ring of the bench"
        }
        if {[dict exists $swings $ring]} {
            error "swing: the swing of ring $ring is printed twice"
        }
        set end   [expr {1000.0 * [yt::post::number $value "the swing of ring $ring"]}]
        set early [expr {1000.0 * [yt::post::number $middle "the middle swing of ring $ring"]}]
        if {abs($end - $early) > $settled} {
            error [format "swing: ring %s moved %.3f mV over the second half of its run, over %.3f mV, and has not settled" \
                       $ring [expr {$end - $early}] $settled]
        }
        dict set swings $ring $end
    }
    foreach ring $rings {
        if {![dict exists $swings $ring]} {
            error "swing: no swing is printed for ring $ring"
        }
    }
    return $swings
}

# Every figure of one run folder, as a dict in print order. The mark is
# 4 n_n U_T of the same run.
proc yt::swing::figures {folder} {
    variable target
    variable cells
    variable buffers
    set log [yt::post::read_log [file join $folder run.log]]

    # Swings in mV, each cell once
    set swings [dict create]
    foreach fields [yt::post::tagged $log swing_cell 2] {
        lassign $fields cell value
        if {[dict exists $swings $cell]} {
            error "swing: the swing of $cell is printed twice"
        }
        dict set swings $cell [expr {1000.0 * [yt::post::number $value "the swing of $cell"]}]
    }
    foreach cell $cells {
        if {![dict exists $swings $cell]} {
            error "swing: no swing is printed for $cell"
        }
    }

    # Mark, margins and distances from the target
    set slope   [greatest_slope $log]
    set thermal [yt::post::single $log swing_ut]
    if {$thermal <= 0} {
        error "swing: U_T of $thermal V gives no mark"
    }
    set mark [expr {4000.0 * $slope * $thermal}]
    set margins   [dict create]
    set distances [dict create]
    dict for {cell swing} $swings {
        dict set margins   $cell [expr {$swing - $mark}]
        dict set distances $cell [expr {abs($swing - $target)}]
    }
    set buffer_distances [dict filter $distances script {cell distance} {
        expr {$cell in $buffers}
    }]

    set result [dict create]
    dict set result least_margin_mv [lindex [yt::post::least $margins] 1]
    dict set result target_error_mv [lindex [yt::post::greatest $buffer_distances] 1]
    dict set result worst_error_mv  [lindex [yt::post::greatest $distances] 1]
    dict set result least_swing_mv  [lindex [yt::post::least $swings] 1]
    dict set result mark_mv         $mark

    # The chain margin is withheld, with its reason on stderr, when a ring
    # line is missing, repeated, garbled or unsettled: sign-off then reports
    # its row unmeasured, and the cells' figures, which a ring that loses its
    # state under mismatch does not touch, still stand.
    if {[catch {chain_margin $log $mark} margin]} {
        puts stderr "swing.tcl: chain_margin_mv withheld: $margin"
    } else {
        dict set result chain_margin_mv $margin
    }
    return $result
}

# The greatest slope factor of the input devices. Each slope device must
# be printed once and carry a tenth of ISS within 1 %.
proc yt::swing::greatest_slope {log} {
    variable slopes
    set iss [yt::post::single $log swing_iss]
    if {$iss <= 0} {
        error "swing: ISS of $iss A gives no slope current"
    }
    set factors [dict create]
    foreach fields [yt::post::tagged $log swing_slope 3] {
        lassign $fields device factor current
        if {$device ni $slopes} {
            error "swing: a slope factor is printed for an unknown device '$device'"
        }
        if {[dict exists $factors $device]} {
            error "swing: the slope factor of $device is printed twice"
        }
        set factor  [yt::post::number $factor "the slope factor of $device"]
        set current [yt::post::number $current "the slope current of $device"]
        if {abs($current / ($iss / 10.0) - 1.0) > 0.01} {
            error "swing: the slope device $device carries $current A, not a tenth of ISS = $iss A"
        }
        if {$factor <= 0} {
            error "swing: n_n of $factor of $device gives no mark"
        }
        dict set factors $device $factor
    }
    foreach device $slopes {
        if {![dict exists $factors $device]} {
            error "swing: no slope factor is printed for $device"
        }
    }
    return [lindex [yt::post::greatest $factors] 1]
}

# The least settled ring swing less the mark, in mV.
proc yt::swing::chain_margin {log mark} {
    return [expr {[lindex [yt::post::least [ring_swings $log]] 1] - $mark}]
}

if {[info script] eq $::argv0} {
    yt::post::main swing.tcl yt::swing::figures $argv
}
