# ============================================================================
# yt_maj3_x1.tcl  STSCL majority gate, three levels over the tail
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# Merged maj3 (the STSCL paper, Section IV-C). The tail, the A pair and the two
# B pairs stand in one row inside the ptap1 ring of the lower half; the C pair
# stands in a ring of its own in the upper half, between the load islands,
# where its drains meet the loads. Devices of the lower row, left to right,
# with their columns:
#
#   tail (VSS | CS)  A (CS | NA)  B1 (NA | Y_N)  B1_N (NA | M)
#   B2 (M | NAN)  B2_N (Y | NAN)  A_N (NAN | CS)
#
# Facing columns of one net are bridged on Metal1. NA and NAN share the first
# bus track, CS takes the second, and M rises on Metal2 to the C pair. The A
# pair takes the sizes of level1, the B pairs level2 and the C pair level3,
# each device drawn as that level's count of fingers in series.
proc yt::cell::yt_maj3_x1 {params} {
    upvar #0 ::yt::template::rule rule
    set edge    [::yt::nm $::yt::template::active_edge]
    set ring    [::yt::nm [dict get $params guard_width]]
    set gap     [::yt::nm $::yt::template::device_gap]
    set m1space [::yt::nm $rule(M1.b)]
    set m1width [::yt::nm $rule(M1.a)]
    set wide    [::yt::nm $rule(M1.e)]
    set vbn_y   [::yt::track_center vbn]
    set vdd_y   [::yt::nm [::yt::template::vdd_line]]
    set half_rail [expr {[::yt::nm $::yt::template::rail_width] / 2}]

    # Sizes of the tail, the three levels and the loads
    set tail_w [dict get $params maj3_tail_w]
    set tail_l [dict get $params tail_l]
    set load_w [dict get $params load_w]
    set load_l [dict get $params maj3_load_l]
    set tail_geo [::yt::device_geometry sg13_lv_nmos $tail_w $tail_l bottom]
    set tail_width [lindex [dict get $tail_geo bbox] 2]
    foreach level {level1 level2 level3} {
        set size($level) [list [dict get $params ${level}_w] [dict get $params ${level}_l] \
                              [dict get $params ${level}_series]]
        set geo($level) [::yt::series_geometry sg13_lv_nmos {*}$size($level) bottom]
        set span($level) [lindex [dict get $geo($level) bbox] 2]
    }

    # ------------------------------------------------------------------------
    # Lower row
    # ------------------------------------------------------------------------
    # Every level stands with its gate contact on the one gate line.
    lassign [::yt::row_heights $tail_geo $geo(level1)] tail_y level_y(level1)
    lassign [::yt::center [dict get $geo(level1) G]] gx gy
    set gate_y [expr {$level_y(level1) + $gy}]
    lassign [::yt::center [dict get $geo(level2) G]] gx gy
    set level_y(level2) [expr {$gate_y - $gy}]
    set floor [::yt::via_floor $gate_y]

    # The row starts far enough right that the left load island clears the
    # C ring, which stands over the merged node between B1_N and B2.
    set nwell_edge [::yt::nm $::yt::template::nwell_edge]
    set tie_space [::yt::nm $rule(NW.f)]
    set island_width [::yt::island_width $load_w $load_l]
    set c_half [expr {$ring + $gap + $span(level3) + $gap / 2}]
    set m_offset [expr {$tail_width + $span(level1) + 2 * $span(level2)
                        + 3 * $gap + $gap / 2}]
    set x [expr {max($edge + $ring + $gap,
                     $nwell_edge + $island_width + $tie_space + $c_half - $m_offset)}]
    set ring_x1 [expr {$x - $gap - $ring}]
    set tail [::yt::device sg13_lv_nmos $tail_w $tail_l $x $tail_y bottom 1]
    set x [expr {[lindex [dict get $tail bbox] 2] + $gap}]
    set row [dict create]
    foreach {name level flip} {
        A level1 1  B1 level2 1  B1_N level2 1  B2 level2 0  B2_N level2 0  A_N level1 0
    } {
        set device [::yt::series_device sg13_lv_nmos {*}$size($level) $x $level_y($level) \
                        bottom $flip]
        dict set row $name $device
        set x [expr {[lindex [dict get $device bbox] 2] + $gap}]
    }
    set ring_x2 [expr {$x + $ring}]
    foreach name {A B1 B1_N B2 B2_N A_N} {
        set $name [dict get $row $name]
    }

    # Facing columns of one net, M with its Via1 up to the C pair
    ::yt::bridge [dict get $tail D] [dict get $A S]
    ::yt::bridge [dict get $A D] [dict get $B1 S]
    set m_low [::yt::bridge_via [dict get $B1_N D] [dict get $B2 D] $floor]
    ::yt::bridge [dict get $B2_N S] [dict get $A_N D]

    # Output vias on the B1 and B2_N drains
    set y_n_low [::yt::column_via [dict get $B1 D] $floor]
    set y_low   [::yt::column_via [dict get $B2_N D] $floor]

    # Bus tracks: NA and NAN on the first, CS on the second
    set top [expr {max([lindex $m_low 2], [lindex $y_n_low 2], [lindex $y_low 2])}]
    foreach device [list $tail $A $B1 $B1_N $B2 $B2_N $A_N] {
        set top [expr {max($top, [lindex [dict get $device D] 3] + 50)}]
    }
    set bus1 [expr {$top + $m1space}]
    set bus2 [expr {$bus1 + $m1width + $m1space}]
    set bus_top [expr {$bus2 + $m1width}]
    bus_between [dict get $B1 S] [dict get $B1_N S] $bus1
    bus_between [dict get $B2 S] [dict get $B2_N S] $bus1
    bus_between [dict get $A S] [dict get $A_N S] $bus2

    # Guard ring and the tail's source to its left side
    set ring_y1 [expr {-[::yt::nm $::yt::template::tie_width] / 2}]
    set ring_y2 [expr {$bus_top + $m1space + $ring}]
    ::yt::ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring
    lassign [dict get $tail S] a b c d
    ::yt::rect metal1 [expr {$ring_x1 + $ring / 2}] $b $c $d
    lassign [::yt::center [dict get $tail G]] a b
    ::yt::via1 $a $vbn_y v

    # B gates on a Metal1 run under the gate line, B_N gates on Metal2 over it
    set b_run $vbn_y
    foreach device [list $B1 $B2] {
        lassign [::yt::center [dict get $device G]] a b
        ::yt::rect metal1 [expr {$a - 80}] [expr {$b_run - 80}] [expr {$a + 80}] $b
    }
    lassign [::yt::center [dict get $B1 G]] b_x1
    lassign [::yt::center [dict get $B2 G]] b_x2
    ::yt::rect metal1 [expr {$b_x1 - 80}] [expr {$b_run - 80}] [expr {$b_x2 + 80}] [expr {$b_run + 80}]
    lassign [::yt::center [dict get $B1_N G]] bn_x1
    lassign [::yt::center [dict get $B2_N G]] bn_x2
    ::yt::pin_pad [dict get $B2_N G]
    ::yt::via1 $bn_x1 $gate_y h
    ::yt::via1 $bn_x2 $gate_y h
    ::yt::rect metal2 [expr {$bn_x1 - 145}] [expr {$gate_y - 100}] \
                      [expr {$bn_x2 + 145}] [expr {$gate_y + 100}]

    # ------------------------------------------------------------------------
    # Upper ring: the C pair, its sources on M
    # ------------------------------------------------------------------------
    set c_ring_y1 [expr {$vdd_y + $half_rail + $wide}]
    set c_gate_y [expr {$c_ring_y1 + $ring + $m1space + 80}]
    lassign [::yt::center [dict get $geo(level3) G]] gx gy
    set c_y [expr {$c_gate_y - $gy}]
    set c_floor [::yt::via_floor $c_gate_y]
    set c_ring_width [expr {2 * ($ring + $gap + $span(level3)) + $gap}]

    # Centre the C pair's source bridge over the lower M bridge
    lassign $m_low m_x
    set c_x [expr {$m_x - $gap / 2 - $span(level3)}]
    set c_ring_x1 [expr {$c_x - $gap - $ring}]
    set c_ring_x2 [expr {$c_ring_x1 + $c_ring_width}]
    set C   [::yt::series_device sg13_lv_nmos {*}$size(level3) $c_x $c_y bottom 0]
    set C_N [::yt::series_device sg13_lv_nmos {*}$size(level3) \
                 [expr {$c_x + $span(level3) + $gap}] $c_y bottom 1]
    set m_high [::yt::bridge_via [dict get $C S] [dict get $C_N S] $c_floor]
    set y_n_high [::yt::column_via [dict get $C D] $c_floor]
    set y_high   [::yt::column_via [dict get $C_N D] $c_floor]

    # No bus above the C pair: the ring keeps pSD.j from the gates and Gat.d
    # from the poly ends, so it clears the device outline by one gap, and it
    # keeps M1.b from the vias' Metal1.
    set c_top [expr {max([lindex [dict get $C bbox] 3], [lindex [dict get $C_N bbox] 3])}]
    set m1_top [expr {max([lindex $m_high 2], [lindex $y_n_high 2], [lindex $y_high 2])}]
    set c_ring_y2 [expr {max($c_top + $gap, $m1_top + $m1space) + $ring}]
    ::yt::ptap_ring $c_ring_x1 $c_ring_y1 $c_ring_x2 $c_ring_y2 $ring 1

    # ------------------------------------------------------------------------
    # Width and load islands: the right island must clear the C ring too
    # ------------------------------------------------------------------------
    set needed [expr {max($ring_x2 + $edge,
                          $c_ring_x2 + $tie_space + $island_width + $nwell_edge)}]
    set width [::yt::snap_up $needed [::yt::nm $::yt::template::pitch_x]]
    set load_left  [::yt::load_island $load_w $load_l $nwell_edge 0]
    set load_right [::yt::load_island $load_w $load_l \
                        [expr {$width - $nwell_edge - $island_width}] 1]

    # M from the lower bridge up to the C sources
    ::yt::rect metal2 [expr {[lindex $m_low 0] - 100}] [lindex $m_low 1] \
                      [expr {[lindex $m_low 0] + 100}] [lindex $m_high 1]

    # ------------------------------------------------------------------------
    # Outputs: Y_N from B1 and C, Y from B2_N and C_N, each up to its load
    # ------------------------------------------------------------------------
    output_net $y_n_low $y_n_high [dict get $load_left drain_via]
    output_net $y_low $y_high [dict get $load_right drain_via]

    # ------------------------------------------------------------------------
    # Room checks against the template
    # ------------------------------------------------------------------------
    set rail_bottom [expr {$vdd_y - $half_rail}]
    set height [::yt::nm $::yt::template::height]
    set tie_bottom [expr {$height - [::yt::nm $::yt::template::tie_width] / 2}]
    set island_left  [lindex [dict get $load_left well] 2]
    set island_right [lindex [dict get $load_right well] 0]
    set room [expr {$rail_bottom - $wide - $ring_y2}]
    puts "room: yt_maj3_x1 under the VDD rail [expr {$room / 1000.0}] um,\
          under the upper tie [expr {($tie_bottom - $wide - $c_ring_y2) / 1000.0}] um,\
          beside the islands [expr {($c_ring_x1 - $island_left - $tie_space) / 1000.0}]\
          and [expr {($island_right - $c_ring_x2 - $tie_space) / 1000.0}] um"
    ::yt::check_lower_ring [list level1_w $A level2_w $B1 maj3_tail_w $tail] $ring_y2
    ::yt::fit_check level3_w [expr {$c_ring_y2 + $wide}] $tie_bottom
    ::yt::fit_check maj3_load_l [expr {$island_left + $tie_space}] $c_ring_x1
    ::yt::check_island $load_left

    # ------------------------------------------------------------------------
    # Frame and pins
    # ------------------------------------------------------------------------
    ::yt::frame $width
    ::yt::vss_ties $width

    set pins [list]
    lappend pins [list A   [::yt::pin_pad [dict get $A G]]    input]
    lappend pins [list A_N [::yt::pin_pad [dict get $A_N G]]  input]
    lappend pins [list B   [::yt::pin_pad [dict get $B1 G]]   input]
    lappend pins [list B_N [::yt::pin_pad [dict get $B1_N G]] input]
    lappend pins [list C   [::yt::pin_pad [dict get $C G]]    input]
    lappend pins [list C_N [::yt::pin_pad [dict get $C_N G]]  input]
    lappend pins [list Y   [::yt::contact_pad [dict get $B2_N D]] output]
    lappend pins [list Y_N [::yt::contact_pad [dict get $B1 D]]   output]
    return [list $width $pins]
}

# ============================================================================
# Routing helpers
# ============================================================================

# Metal1 bus from one column to another on the given track, with risers.
proc yt::cell::bus_between {from to y} {
    upvar #0 ::yt::template::rule rule
    set m1width [::yt::nm $rule(M1.a)]
    set top [expr {$y + $m1width}]
    ::yt::riser $from $top
    ::yt::riser $to $top
    set x1 [expr {min([lindex $from 0], [lindex $to 0]) - 50}]
    set x2 [expr {max([lindex $from 2], [lindex $to 2]) + 50}]
    ::yt::rect metal1 $x1 $y $x2 $top
}

# One output net on Metal2: up from the Via1 on the lower drain, across to
# the one on the upper drain, and across to the load's drain via. The runs
# across are as tall as a via's Metal2, so that a short one leaves no M2.b
# notch at its corner.
proc yt::cell::output_net {lower upper load} {
    lassign $lower x1 y1
    lassign $upper x2 y2
    lassign $load x3 y3
    ::yt::rect metal2 [expr {$x1 - 100}] $y1 [expr {$x1 + 100}] [expr {$y2 + 145}]
    ::yt::rect metal2 [expr {min($x1, $x2) - 100}] [expr {$y2 - 145}] \
                      [expr {max($x1, $x2) + 100}] [expr {$y2 + 145}]
    ::yt::rect metal2 [expr {min($x1, $x3) - 100}] [expr {$y3 - 145}] \
                      [expr {max($x1, $x3) + 100}] [expr {$y3 + 145}]
}
