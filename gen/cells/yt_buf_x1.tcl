# ============================================================================
# yt_buf_x1.tcl  STSCL buffer, Y = A, one level over the tail
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# Draws into the open build cell and returns the cell width and its pins.
proc yt::cell::yt_buf_x1 {params} {
    upvar #0 ::yt::template::rule rule
    set edge    [::yt::nm $::yt::template::active_edge]
    set ring    [::yt::nm [dict get $params guard_width]]
    set gap     [::yt::nm $::yt::template::device_gap]
    set m1space [::yt::nm $rule(M1.b)]
    set vbn_y   [::yt::track_center vbn]

    # ------------------------------------------------------------------------
    # nMOS network: pair M1 (gate A), M2 (gate A_N) and the tail
    # ------------------------------------------------------------------------
    set pair_geo [::yt::device_geometry sg13_lv_nmos \
                      [dict get $params pair_w] [dict get $params pair_l] bottom]
    set tail_geo [::yt::device_geometry sg13_lv_nmos \
                      [dict get $params tail_w] [dict get $params tail_l] bottom]
    set pair_width [lindex [dict get $pair_geo bbox] 2]
    set tail_width [lindex [dict get $tail_geo bbox] 2]

    lassign [::yt::row_heights $tail_geo $pair_geo] tail_y pair_y

    set x [expr {$edge + $ring + $gap}]
    set left  [::yt::device sg13_lv_nmos [dict get $params pair_w] \
                   [dict get $params pair_l] $x $pair_y bottom 0]
    set x [expr {$x + $pair_width + $gap}]
    set right [::yt::device sg13_lv_nmos [dict get $params pair_w] \
                   [dict get $params pair_l] $x $pair_y bottom 1]
    set x [expr {$x + $pair_width + $gap}]
    set tail  [::yt::device sg13_lv_nmos [dict get $params tail_w] \
                   [dict get $params tail_l] $x $tail_y bottom 0]
    set ring_x2 [expr {$x + $tail_width + $gap + $ring}]

    # Drain vias of the pair, clear of a router's Via1 on the gate line
    lassign [::yt::center [dict get $left G]] gate_x gate_y
    set floor [::yt::via_floor $gate_y]
    set left_via  [::yt::column_via [dict get $left D] $floor]
    set right_via [::yt::column_via [dict get $right D] $floor]

    # Common-source bus above the devices and the drain vias
    set top [expr {max([lindex $left_via 2], [lindex $right_via 2])}]
    foreach device [list $left $right $tail] {
        set top [expr {max($top, [lindex [dict get $device D] 3] + 50)}]
    }
    set bus_y1 [expr {$top + $m1space}]
    set bus_y2 [expr {$bus_y1 + [::yt::nm $rule(M1.a)]}]
    set bus_x1 [lindex [dict get $left S] 0]
    set bus_x2 [lindex [dict get $tail D] 2]
    ::yt::rect metal1 [expr {$bus_x1 - 50}] $bus_y1 [expr {$bus_x2 + 50}] $bus_y2
    foreach terminal [list [dict get $left S] [dict get $right S] [dict get $tail D]] {
        lassign $terminal a b c d
        ::yt::rect metal1 [expr {$a - 50}] $b [expr {$c + 50}] $bus_y2
    }

    # Guard ring, its bottom side on the ptap1 strip under the VSS rail
    set ring_y2 [expr {$bus_y2 + $m1space + $ring}]
    set ring_y1 [expr {-[::yt::nm $::yt::template::tie_width] / 2}]
    ::yt::ptap_ring $edge $ring_y1 $ring_x2 $ring_y2 $ring

    # Tail source to the ring
    lassign [dict get $tail S] a b c d
    ::yt::rect metal1 $a $b [expr {$ring_x2 - $ring / 2}] $d

    # Tail gate to the VBN track
    lassign [dict get $tail G] a b c d
    ::yt::via1 [expr {($a + $c) / 2}] $vbn_y v

    # ------------------------------------------------------------------------
    # Load islands
    # ------------------------------------------------------------------------
    set island_gap [::yt::nm $::yt::template::island_space]
    set nwell_edge [::yt::nm $::yt::template::nwell_edge]
    set load_w [dict get $params load_w]
    set load_l [dict get $params load_l]

    set island_width [::yt::island_width $load_w $load_l]
    set nmos_width [expr {$ring_x2 + $edge}]
    set island_span [expr {2 * $nwell_edge + 2 * $island_width + $island_gap}]
    set width [::yt::snap_up [expr {max($nmos_width, $island_span)}] \
                   [::yt::nm $::yt::template::pitch_x]]

    set load_left  [::yt::load_island $load_w $load_l $nwell_edge 0]
    set load_right [::yt::load_island $load_w $load_l \
                        [expr {$width - $nwell_edge - $island_width}] 1]

    # Drains up to the loads on Metal2
    ::yt::jumper $left_via [dict get $load_left drain_via]
    ::yt::jumper $right_via [dict get $load_right drain_via]

    # Room checks against the template
    ::yt::check_lower_ring [list pair_w $left tail_w $tail] $ring_y2
    ::yt::check_island $load_left

    # ------------------------------------------------------------------------
    # Frame and pins
    # ------------------------------------------------------------------------
    ::yt::frame $width
    ::yt::vss_ties $width

    set pins [list]
    lappend pins [list A   [::yt::pin_pad [dict get $left G]]  input]
    lappend pins [list A_N [::yt::pin_pad [dict get $right G]] input]
    lappend pins [list Y   [::yt::contact_pad [dict get $right D]] output]
    lappend pins [list Y_N [::yt::contact_pad [dict get $left D]]  output]
    return [list $width $pins]
}
