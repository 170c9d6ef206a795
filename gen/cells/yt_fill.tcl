# ============================================================================
# yt_fill.tcl  Filler and spacer with rails and bias tracks
# ============================================================================

namespace eval yt::cell {}

# ============================================================================
# Drawing
# ============================================================================

# Two routing pitches wide, so that one yt_fill between a yt cell and a kit
# cell keeps the kit's NWell 1.8 um from the nearest load island (NW.b1).
proc yt::cell::yt_fill {params} {
    set width [expr {2 * [::yt::nm $::yt::template::pitch_x]}]
    ::yt::frame $width
    ::yt::vss_ties $width
    return [list $width {}]
}
