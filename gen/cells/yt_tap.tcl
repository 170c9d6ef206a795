# ============================================================================
# yt_tap.tcl  Well and substrate tie cell
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# ptap1 under both VSS rails and an NWell with its ntap1 under the VDD rail.
# The NWell keeps the template's distance from every edge.
proc yt::cell::yt_tap {params} {
    upvar #0 ::yt::template::rule rule
    set nwell_edge [::yt::nm $::yt::template::nwell_edge]
    set enclose    [::yt::nm $rule(NW.e)]
    set tie        [::yt::nm $::yt::template::tie_width]
    set width [::yt::snap_up [expr {2 * ($nwell_edge + $enclose) + $tie}] \
                   [::yt::nm $::yt::template::pitch_x]]

    ::yt::frame $width
    ::yt::vss_ties $width

    # NWell tie under the VDD rail
    set vdd_y [::yt::nm [::yt::template::vdd_line]]
    set x1 [expr {$nwell_edge + $enclose}]
    set x2 [expr {$width - $nwell_edge - $enclose}]
    set y1 [expr {$vdd_y - $tie / 2}]
    set y2 [expr {$vdd_y + $tie / 2}]
    ::yt::tap_strip ntap $x1 $y1 $x2 $y2
    ::yt::rect nwell $nwell_edge [expr {$y1 - $enclose}] \
                     [expr {$width - $nwell_edge}] [expr {$y2 + $enclose}]
    return [list $width {}]
}
