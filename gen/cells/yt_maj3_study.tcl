# ============================================================================
# yt_maj3_study.tcl  Floorplan drawing of the deepest stack
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# The nine nMOS of a merged maj3 over its tail: the tail, the A pair and the
# two B pairs in one row inside a ptap1 ring in the lower half, under two
# Metal1 bus tracks for the A drains and the merged node; the C pair in a
# ring of its own in the upper half between the two load islands, where its
# drains meet the loads. It is a study of room, not a library cell: the
# buses are drawn as tracks and the devices are not wired to them.
proc yt::cell::yt_maj3_study {params} {
    upvar #0 ::yt::template::rule rule
    set edge    [::yt::nm $::yt::template::active_edge]
    set ring    [::yt::nm [dict get $params guard_width]]
    set gap     300
    set m1space [::yt::nm $rule(M1.b)]
    set m1width [::yt::nm $rule(M1.a)]
    set vbn_y   [::yt::track_center vbn]
    set track   [::yt::nm $::yt::template::track]

    # Level devices of the maj3 are drawn 0.6 um wide; the tail and the
    # lengths take the generator's parameters.
    set level_w 0.6
    set pair_l [dict get $params pair_l]
    set tail_w [dict get $params tail_w]
    set tail_l [dict get $params tail_l]
    set pair_geo [::yt::device_geometry sg13_lv_nmos $level_w $pair_l bottom]
    set tail_geo [::yt::device_geometry sg13_lv_nmos $tail_w $tail_l bottom]

    # ------------------------------------------------------------------------
    # Lower half: tail, A pair and two B pairs
    # ------------------------------------------------------------------------
    lassign [dict get $tail_geo G] gx1 gy1 gx2 gy2
    set tail_y [expr {$vbn_y - ($gy1 + $gy2) / 2}]
    lassign [dict get $pair_geo G] gx1 gy1 gx2 gy2
    set pair_y [expr {$vbn_y + $track - ($gy1 + $gy2) / 2}]

    set x [expr {$edge + $ring + $gap}]
    set tail [::yt::device sg13_lv_nmos $tail_w $tail_l $x $tail_y bottom 0]
    set x [expr {[lindex [dict get $tail bbox] 2] + $gap}]
    lassign [place_pairs 3 $level_w $pair_l $x $pair_y $gap] pairs x
    set devices [linsert $pairs 0 $tail]
    set ring_x2 [expr {$x + $ring}]
    set lower_top [draw_buses $devices [expr {$edge + $ring + $gap}] \
                       [expr {$ring_x2 - $ring - $gap}] 2]
    set lower_ring_y2 [expr {$lower_top + $ring}]
    ::yt::ptap_ring $edge [expr {-[::yt::nm $::yt::template::tie_width] / 2}] \
        $ring_x2 $lower_ring_y2 $ring

    # ------------------------------------------------------------------------
    # Upper half: load islands with the C pair between them
    # ------------------------------------------------------------------------
    set nwell_edge [::yt::nm $::yt::template::nwell_edge]
    set load_w [dict get $params load_w]
    set load_l [dict get $params load_l]
    set island_width [::yt::island_width $load_w $load_l]
    set width [::yt::snap_up [expr {$ring_x2 + $edge}] [::yt::nm $::yt::template::pitch_x]]
    ::yt::load_island $load_w $load_l $nwell_edge 0
    ::yt::load_island $load_w $load_l [expr {$width - $nwell_edge - $island_width}] 1

    set vdd_y [::yt::nm [::yt::template::vdd_line]]
    set half_rail [expr {[::yt::nm $::yt::template::rail_width] / 2}]
    set wide_space [::yt::nm $rule(M1.e)]
    set upper_ring_y1 [expr {$vdd_y + $half_rail + $wide_space}]
    set upper_ring_x1 [expr {$nwell_edge + $island_width + [::yt::nm $rule(NW.d)]}]
    set x [expr {$upper_ring_x1 + $ring + $gap}]
    set c_y [expr {$upper_ring_y1 + $ring + $gap + 100 - $gy1}]
    lassign [place_pairs 1 $level_w $pair_l $x $c_y $gap] c_pair x
    set upper_ring_x2 [expr {$x + $ring}]
    set upper_top [draw_buses $c_pair [expr {$upper_ring_x1 + $ring + $gap}] \
                       [expr {$upper_ring_x2 - $ring - $gap}] 1]
    set upper_ring_y2 [expr {$upper_top + $ring}]
    ::yt::ptap_ring $upper_ring_x1 $upper_ring_y1 $upper_ring_x2 $upper_ring_y2 $ring 1
    ::yt::frame $width
    ::yt::vss_ties $width

    # ------------------------------------------------------------------------
    # Room left in each half
    # ------------------------------------------------------------------------
    set lower_room [expr {$vdd_y - $half_rail - $wide_space - $lower_ring_y2}]
    set height [::yt::nm $::yt::template::height]
    set tie_bottom [expr {$height - [::yt::nm $::yt::template::tie_width] / 2}]
    set upper_room [expr {$tie_bottom - $wide_space - $upper_ring_y2}]
    set side_room [expr {$width - $nwell_edge - $island_width - [::yt::nm $rule(NW.d)] \
                         - $upper_ring_x2}]
    puts "study: yt_maj3_study width [expr {$width / 1000.0}] um;\
          room under the VDD rail [expr {$lower_room / 1000.0}] um;\
          room under the top tie [expr {$upper_room / 1000.0}] um;\
          room beside the right island [expr {$side_room / 1000.0}] um"
    ::yt::fit_check stack_depth [expr {$lower_ring_y2 + $wide_space}] \
        [expr {$vdd_y - $half_rail}]
    ::yt::fit_check stack_depth [expr {$upper_ring_y2 + $wide_space}] $tie_bottom
    ::yt::fit_check stack_depth $upper_ring_x2 \
        [expr {$width - $nwell_edge - $island_width - [::yt::nm $rule(NW.d)]}]
    return [list $width {}]
}

# A row of source-coupled pairs, the second device of each mirrored; returns
# the devices and the x where the next one would start.
proc yt::cell::place_pairs {count w l x y gap} {
    set devices [list]
    for {set index 0} {$index < 2 * $count} {incr index} {
        set device [::yt::device sg13_lv_nmos $w $l $x $y bottom [expr {$index % 2}]]
        lappend devices $device
        set x [expr {[lindex [dict get $device bbox] 2] + $gap}]
    }
    return [list $devices $x]
}

# Metal1 bus tracks above a row of devices; returns the top of the last one.
proc yt::cell::draw_buses {devices x1 x2 count} {
    upvar #0 ::yt::template::rule rule
    set m1space [::yt::nm $rule(M1.b)]
    set m1width [::yt::nm $rule(M1.a)]
    set top 0
    foreach device $devices {
        set top [expr {max($top, [lindex [dict get $device D] 3])}]
    }
    set y [expr {$top + 50 + $m1space}]
    for {set index 0} {$index < $count} {incr index} {
        ::yt::rect metal1 $x1 $y $x2 [expr {$y + $m1width}]
        set y [expr {$y + $m1width + $m1space}]
    }
    return $y
}
