# ============================================================================
# route.test  Stub and track router of yt_bias, without Magic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Drawing calls are recorded here instead of painted
namespace eval yt {
    variable painted {}
}
proc yt::via1 {x y {direction h}} {
    lappend ::yt::painted [list via1 $x $y $direction]
}
proc yt::rect {layer x1 y1 x2 y2} {
    lappend ::yt::painted [list $layer $x1 $y1 $x2 $y2]
}
source [file join $project gen route.tcl]

proc shape {layer net x1 y1 x2 y2} {
    return [list $layer $net $x1 $y1 $x2 $y2]
}

# ============================================================================
# Spacing between shapes
# ============================================================================

test clash-space {shapes of two nets 209 nm apart clash and 210 nm apart do not, in both orders} -body {
    set a [shape metal2 A 0 0 200 1000]
    set near [shape metal2 B 409 0 609 1000]
    set far  [shape metal2 B 410 0 610 1000]
    list [yt::route::clash $a $near] [yt::route::clash $near $a] \
         [yt::route::clash $a $far] [yt::route::clash $far $a]
} -result {1 1 0 0}

test clash-diagonal {shapes apart on one axis by the space do not clash however near on the other} -body {
    set a [shape metal3 A 0 0 200 200]
    list [yt::route::clash $a [shape metal3 B 300 410 500 600]] \
         [yt::route::clash $a [shape metal3 B 300 409 500 600]]
} -result {0 1}

test clash-same-net-layer {shapes of one net, or on two layers, never clash} -body {
    set a [shape metal2 A 0 0 200 1000]
    list [yt::route::clash $a [shape metal2 A 100 0 300 1000]] \
         [yt::route::clash $a [shape metal3 B 100 0 300 1000]]
} -result {0 0}

# ============================================================================
# Stubs and segments
# ============================================================================

test stub-long {a stub runs from its anchor's pad to past the track by a Via2 end} -body {
    yt::route::stub N 1000 2000 4000 v
} -result {metal2 N 900 1855 1100 4145}

test stub-lying-pad {a stub from a lying pad starts at the pad's edge} -body {
    set stub [yt::route::stub N 1000 2000 4000 h]
    list [lindex $stub 3] [lindex $stub 5]
} -result {1900 4145}

test stub-short-up {a short stub under its track grows upward past the track} -body {
    set stub [yt::route::stub N 0 1250 1260 h]
    list [lindex $stub 3] [expr {[lindex $stub 5] - [lindex $stub 3]}]
} -result {1150 720}

test stub-short-down {a short stub over its track grows downward past the track} -body {
    set stub [yt::route::stub N 0 1300 1260 v]
    list [lindex $stub 5] [expr {[lindex $stub 5] - [lindex $stub 3]}]
} -result {1445 720}

test segment-least {a track segment of one point is as long as the least area asks} -body {
    set segment [yt::route::segment N 5000 5000 3000]
    expr {[lindex $segment 4] - [lindex $segment 2]}
} -result 720

# ============================================================================
# Tracks
# ============================================================================

test clear-of-anchors {a track 299 nm from an anchor of its net is refused and 300 nm taken} -body {
    yt::route::reset {1000 2000}
    yt::route::anchor N 0 1700 v
    list [yt::route::clear_of_anchors N 1999] [yt::route::clear_of_anchors N 2000]
} -result {0 1}

test route-nearest {a net takes the free track nearest its anchors} -body {
    yt::route::reset {1260 2520 3780}
    yt::route::anchor N 0 2000 v
    yt::route::anchor N 5000 2100 v
    yt::route::route_net N
    lindex [dict get $yt::route::routed N] 0
} -result 2520

test route-blocked-track {a net whose nearest track is taken by another net moves to the next} -body {
    yt::route::reset {1260 2520 3780}
    yt::route::obstacle metal3 X 0 2420 10000 2620
    yt::route::anchor N 1000 2000 v
    yt::route::anchor N 5000 2100 v
    yt::route::route_net N
    lindex [dict get $yt::route::routed N] 0
} -result 1260

test route-none {a net with no free track stops the run, naming the clash} -body {
    yt::route::reset {2520}
    yt::route::obstacle metal3 X 0 2420 10000 2620
    yt::route::anchor N 1000 1000 v
    yt::route::anchor N 5000 1000 v
    yt::route::route_net N
} -returnCodes error -match glob -result {router: net N finds no free track; at y = 2520 nm, metal3 N * against metal3 X *}

test route-no-anchor-clear {a net whose anchors leave no track 300 nm away stops the run} -body {
    yt::route::reset {2520}
    yt::route::anchor N 1000 2400 v
    yt::route::anchor N 5000 1000 v
    yt::route::route_net N
} -returnCodes error -match glob -result {*finds no track 300 nm clear of its anchors}

test route-tap {a net with taps takes the free one nearest the middle of its anchors} -body {
    yt::route::reset {2520}
    yt::route::anchor N 4000 1000 v
    yt::route::anchor N 6000 1000 v
    yt::route::obstacle metal2 X 4900 1500 5100 2000
    yt::route::tap N 840 {1000 5000 5600 9000}
    yt::route::route_net N
    lindex [dict get $yt::route::routed N] 1
} -result 5600

test route-reorder {a net that an earlier net blocks is routed first on the next order} -body {
    yt::route::reset {2000 3000}
    set yt::painted {}
    # B reaches only the lower track, since a shape of X stands over its anchor
    yt::route::anchor B 5000 1400 v
    yt::route::obstacle metal2 X 4800 2400 5200 2600
    # A spans wider, so it goes first, and prefers the lower track too
    yt::route::anchor A 0 1500 v
    yt::route::anchor A 9000 1500 v
    set attempts [yt::route::run]
    list $attempts [lindex [dict get $yt::route::routed B] 0] \
         [lindex [dict get $yt::route::routed A] 0]
} -result {2 2000 3000}

test route-attempts-bound {a net that no order routes stops the run after the given orders} -body {
    yt::route::reset {2000}
    yt::route::anchor B 5000 1400 v
    yt::route::anchor A 0 1500 v
    yt::route::anchor A 9000 1500 v
    yt::route::run 3
} -returnCodes error -match glob -result {*after 3 orders of the nets}

cleanupTests
