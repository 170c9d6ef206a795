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
# Shapes of one net
# ============================================================================

# The kit's M2.b judges merged Metal2 whatever its net, so shapes of one net
# must touch or keep the space too; the router missed this until yt_bias at
# a tail of 1.10 by 18.00 um drew two D2 stubs 150 nm apart.
test notch-space {shapes of one net 209 nm apart notch and 210 nm apart do not, in both orders} -body {
    set a [shape metal2 A 0 0 200 1000]
    set near [shape metal2 A 409 0 609 1000]
    set far  [shape metal2 A 410 0 610 1000]
    list [yt::route::notch $a $near {}] [yt::route::notch $near $a {}] \
         [yt::route::notch $a $far {}] [yt::route::notch $far $a {}]
} -result {1 1 0 0}

test notch-end {a stub's end 175 nm under a track of its own net notches, and 210 nm does not} -body {
    set track [shape metal2 VBP 0 6620 100000 6820]
    list [yt::route::notch [shape metal2 VBP 5000 4255 5200 6445] $track {}] \
         [yt::route::notch [shape metal2 VBP 5000 4255 5200 6410] $track {}]
} -result {1 0}

test notch-touch {shapes of one net that overlap or share an edge do not notch, and a corner does} -body {
    set a [shape metal2 A 0 0 200 1000]
    list [yt::route::notch $a [shape metal2 A 100 500 300 1500] {}] \
         [yt::route::notch $a [shape metal2 A 200 500 400 1500] {}] \
         [yt::route::notch $a [shape metal2 A 200 1000 400 1500] {}]
} -result {0 0 1}

test notch-filled {a gap that a third shape of the net fills wholly is no notch, and one it half fills is} -body {
    set a [shape metal2 A 0 0 200 1000]
    set b [shape metal2 A 350 0 550 1000]
    set whole [shape metal2 A 0 0 550 1000]
    set half  [shape metal2 A 0 0 550 500]
    set other [shape metal2 B 0 0 550 1000]
    list [yt::route::notch $a $b [list $a $b $whole]] \
         [yt::route::notch $a $b [list $a $b $half]] \
         [yt::route::notch $a $b [list $a $b $other]]
} -result {0 1 1}

test notch-other-net-layer {shapes of two nets, or on two layers, are no notch} -body {
    set a [shape metal2 A 0 0 200 1000]
    list [yt::route::notch $a [shape metal2 B 300 0 500 1000] {}] \
         [yt::route::notch $a [shape metal3 A 300 0 500 1000] {}]
} -result {0 0}

test covered-grid {a box is covered by two boxes that tile it, and not with a 1 nm slit between them} -body {
    list [yt::route::covered {0 0 100 100} {{0 0 50 100} {50 0 100 100}}] \
         [yt::route::covered {0 0 100 100} {{0 0 50 100} {51 0 100 100}}] \
         [yt::route::covered {0 0 100 100} {}]
} -result {1 0 0}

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

test joins-limit {stubs 419 nm apart are joined over their common height and 420 nm apart are not} -body {
    set low  [yt::route::stub N 1000 2040 1680 v]
    set near [yt::route::stub N 1419 4400 1680 v]
    set far  [yt::route::stub N 1420 4400 1680 v]
    list [yt::route::joins [list $low $near]] [yt::route::joins [list $near $low]] \
         [yt::route::joins [list $low $far]]
} -result {{{metal2 N 900 1535 1519 2185}} {{metal2 N 900 1535 1519 2185}} {}}

test via-places-limit {stubs 419 nm apart share a Via2 and 420 nm apart take one each, in any order} -body {
    list [yt::route::via_places {1419 1000}] [yt::route::via_places {1000 1419}] \
         [yt::route::via_places {1420 1000}] [yt::route::via_places {5000 1000 1350 1700 2200}]
} -result {1000 1000 {1000 1420} {1000 2200 5000}}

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

# The failing geometry of yt_bias: D2 leaves the lower row at 223.505 um
# and the upper row at 223.855 um, 350 nm apart, and meets its only track
test route-near-stubs {a net's stubs 350 nm apart are drawn as one piece with one Via2} -body {
    yt::route::reset {1680}
    set yt::painted {}
    yt::route::anchor D2 223505 2040 v
    yt::route::anchor D2 223855 4400 v
    yt::route::anchor D2 226535 4400 v
    yt::route::run
    set vias [lmap item $yt::painted {expr {[lindex $item 0] eq "via2" ? [lindex $item 1] : [continue]}}]
    set metal2 [lmap item $yt::painted {
        expr {[lindex $item 0] eq "metal2" ? [linsert [lrange $item 1 4] 0 metal2 D2] : [continue]}
    }]
    set notches 0
    foreach a $metal2 {
        foreach b $metal2 {
            incr notches [yt::route::notch $a $b $metal2]
        }
    }
    list $vias $notches
} -result {{223405 226435} 0}

test route-own-track {a net whose stub would end 175 nm under its own bias track takes the next track} -body {
    yt::route::reset {6300 5040}
    yt::route::obstacle metal2 VBP 0 6620 400000 6820
    yt::route::anchor VBP 240035 5800 h
    yt::route::anchor VBP 246635 5900 h
    yt::route::route_net VBP
    lindex [dict get $yt::route::routed VBP] 0
} -result 5040

test route-own-none {a net whose only track notches its own shapes stops the run, naming them} -body {
    yt::route::reset {6300}
    yt::route::obstacle metal2 VBP 0 6620 400000 6820
    yt::route::anchor VBP 240035 5800 h
    yt::route::anchor VBP 246635 5900 h
    yt::route::route_net VBP
} -returnCodes error -match glob -result {router: net VBP finds no free track; at y = 6300 nm, metal2 VBP * 6445 against metal2 VBP 0 6620 400000 6820 of its own net}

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
