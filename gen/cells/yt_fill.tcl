# ============================================================================
# yt_fill.tcl  Filler and spacer with rails and bias tracks
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# Wide enough to be the spacer beside a kit cell, whose NWell reaches
# 0.24 um past its edge: 0.90 + 1.44 - 0.24 um keeps NW.b1 to the nearest
# load island. A single pitch would also break M2.d and pSD.k on its own.
proc yt::cell::yt_fill {params} {
    set pitch [::yt::nm $::yt::template::pitch_x]
    set needed [expr {[::yt::nm $::yt::template::island_space] \
                      + [::yt::nm $::yt::template::kit_nwell_overhang] \
                      - [::yt::nm $::yt::template::nwell_edge]}]
    set width [::yt::snap_up $needed $pitch]
    ::yt::frame $width
    ::yt::vss_ties $width
    return [list $width {}]
}
