# ============================================================================
# route.tcl  Stub and track router for the yt bias cell
# ============================================================================
#
# Coordinates are whole nanometres. Every net leaves its devices through a
# Via1 on a contact column or gate strip, its anchor, and runs on a vertical
# Metal2 stub to a horizontal Metal3 track. Shapes of other nets are kept at
# the kit's spacing, shapes of one net either join or keep it too, and a net
# that finds no track stops the run.

namespace eval yt::route {
    variable shapes  {}
    variable anchors [dict create]
    variable taps    [dict create]
    variable tracks  {}
    variable routed  [dict create]
}

# ============================================================================
# Rules and shapes
# ============================================================================

# Metal2 and Metal3 width, space and least area (M2.a, M2.b, M2.d and the
# same of Metal3), and the Via2 cut and its space (V2.a, V2.b).
proc yt::route::rule {name} {
    set rules {
        width        200
        space        210
        least_length 720
        pad_long     145
        pad_short    100
        cut          200
        cut_space    220
    }
    return [dict get $rules $name]
}

proc yt::route::reset {track_ys} {
    variable shapes
    variable anchors
    variable taps
    variable tracks
    variable routed
    set shapes  {}
    set anchors [dict create]
    set taps    [dict create]
    set tracks  $track_ys
    set routed  [dict create]
}

# A fixed shape of a net on metal2 or metal3.
proc yt::route::obstacle {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

# Two shapes of different nets on one layer keep the space on at least one
# axis.
proc yt::route::clash {a b} {
    lassign $a layer1 net1 ax1 ay1 ax2 ay2
    lassign $b layer2 net2 bx1 by1 bx2 by2
    if {$layer1 ne $layer2 || $net1 eq $net2} {
        return 0
    }
    set space [rule space]
    set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {$gap_x < $space && $gap_y < $space}]
}

# Two shapes of one net on one layer either touch along an edge or keep the
# space on one axis, unless the net's other shapes fill the gap between
# them. The kit's M2.b and M3.b judge merged metal without regard to nets, so
# a gap of one net is a space or notch violation like any other.
proc yt::route::notch {a b others} {
    lassign $a layer1 net1 ax1 ay1 ax2 ay2
    lassign $b layer2 net2 bx1 by1 bx2 by2
    if {$layer1 ne $layer2 || $net1 ne $net2} {
        return 0
    }
    set space [rule space]
    set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$gap_x >= $space || $gap_y >= $space} {
        return 0
    }
    if {($gap_x < 0 && $gap_y <= 0) || ($gap_x <= 0 && $gap_y < 0)} {
        return 0
    }

    # The gap, grown by 1 nm where the shapes meet only at a corner
    set x1 [expr {$gap_x > 0 ? min($ax2, $bx2) : max($ax1, $bx1)}]
    set x2 [expr {$gap_x > 0 ? max($ax1, $bx1) : min($ax2, $bx2)}]
    set y1 [expr {$gap_y > 0 ? min($ay2, $by2) : max($ay1, $by1)}]
    set y2 [expr {$gap_y > 0 ? max($ay1, $by1) : min($ay2, $by2)}]
    if {$x1 == $x2} {
        incr x1 -1
        incr x2
    }
    if {$y1 == $y2} {
        incr y1 -1
        incr y2
    }
    set fills {}
    foreach shape $others {
        lassign $shape layer net
        if {$layer eq $layer1 && $net eq $net1} {
            lappend fills [lrange $shape 2 5]
        }
    }
    return [expr {![covered [list $x1 $y1 $x2 $y2] $fills]}]
}

# Whether a box lies wholly within the union of boxes: every cell of the
# grid that their edges cut the box into lies within one of them.
proc yt::route::covered {box boxes} {
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach other $boxes {
        lassign $other a b c d
        foreach x [list $a $c] {
            if {$x > $x1 && $x < $x2} {
                lappend xs $x
            }
        }
        foreach y [list $b $d] {
            if {$y > $y1 && $y < $y2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set middle_x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set middle_y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach other $boxes {
                lassign $other a b c d
                if {$middle_x > $a && $middle_x < $c && $middle_y > $b && $middle_y < $d} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# The first pair of a net's shapes, candidates against each other and
# against the net's standing pads and tracks, that neither joins nor keeps
# the space; empty when there is none.
proc yt::route::own_notch {candidates standing} {
    set all [concat $standing $candidates]
    set count [llength $candidates]
    for {set i 0} {$i < $count} {incr i} {
        set shape [lindex $candidates $i]
        foreach other [concat [lrange $candidates $i+1 end] $standing] {
            if {[notch $shape $other $all]} {
                return [list $shape $other]
            }
        }
    }
    return ""
}

proc yt::route::free {candidates} {
    variable shapes
    foreach shape $candidates {
        foreach other $shapes {
            if {[clash $shape $other]} {
                return 0
            }
        }
    }
    return 1
}

# ============================================================================
# Anchors and taps
# ============================================================================

# A Via1 of a net at (x, y), drawn now; its Metal2 pad stands as an obstacle
# until the net is routed. direction is that of the pad's long side (v or h).
proc yt::route::anchor {net x y direction} {
    variable anchors
    ::yt::via1 $x $y $direction
    lassign [pad $x $y $direction] x1 y1 x2 y2
    obstacle metal2 $net $x1 $y1 $x2 $y2
    dict lappend anchors $net [list $x $y $direction]
}

proc yt::route::pad {x y direction} {
    set long  [rule pad_long]
    set short [rule pad_short]
    if {$direction eq "v"} {
        return [list [expr {$x - $short}] [expr {$y - $long}] \
                     [expr {$x + $short}] [expr {$y + $long}]]
    }
    return [list [expr {$x - $long}] [expr {$y - $short}] \
                 [expr {$x + $long}] [expr {$y + $short}]]
}

# Places where a net already drawn on a Metal2 bias track may drop a stub to
# its Metal3 track; the router takes the first that is free.
proc yt::route::tap {net y xs} {
    variable taps
    dict set taps $net [list $y $xs]
}

# ============================================================================
# Routing
# ============================================================================

# Metal2 from an anchor to a track, at least the least length long.
proc yt::route::stub {net x y track {direction v}} {
    set long  [rule pad_long]
    set short [rule pad_short]
    set end [expr {$direction eq "v" ? $long : $short}]
    if {$y < $track} {
        set y1 [expr {$y - $end}]
        set y2 [expr {$track + $long}]
    } else {
        set y1 [expr {$track - $long}]
        set y2 [expr {$y + $end}]
    }
    # A short stub grows past the track, away from its anchor
    set least [rule least_length]
    if {$y2 - $y1 < $least} {
        if {$y < $track} {
            set y2 [expr {$y1 + $least}]
        } else {
            set y1 [expr {$y2 - $least}]
        }
    }
    return [list metal2 $net [expr {$x - $short}] $y1 [expr {$x + $short}] $y2]
}

proc yt::route::segment {net x1 x2 track} {
    set long  [rule pad_long]
    set short [rule pad_short]
    set a [expr {$x1 - $long}]
    set b [expr {$x2 + $long}]
    set least [rule least_length]
    if {$b - $a < $least} {
        set middle [expr {($a + $b) / 2}]
        set a [expr {$middle - $least / 2}]
        set b [expr {$middle + $least / 2}]
    }
    return [list metal3 $net $a [expr {$track - $short}] $b [expr {$track + $short}]]
}

# Shapes of one net on one track, with the tap at tap_x where it has one,
# the stubs' joins and the x of each Via2.
proc yt::route::plan {net track tap_x} {
    variable anchors
    variable taps
    set points [dict get $anchors $net]
    set stubs {}
    set xs {}
    foreach point $points {
        lassign $point x y direction
        lappend stubs [stub $net $x $y $track $direction]
        lappend xs $x
    }
    if {$tap_x ne ""} {
        lassign [dict get $taps $net] tap_y
        lappend stubs [stub $net $tap_x $tap_y $track]
        lappend xs $tap_x
    }
    set shapes [concat $stubs [joins $stubs]]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    lappend shapes [segment $net $x1 $x2 $track]
    return [list $shapes $xs [via_places $xs]]
}

# Stubs of one net whose Via2s would break V2.b, which also puts their
# Metal2 under the M2.b space, are joined into one piece of Metal2 over the
# height that both cover, which always holds the track.
proc yt::route::joins {stubs} {
    set reach [expr {[rule cut] + [rule cut_space]}]
    set joins {}
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] layer net bx1 by1 bx2 by2
            if {abs(($ax1 + $ax2) - ($bx1 + $bx2)) / 2 >= $reach} {
                continue
            }
            lappend joins [list $layer $net [expr {min($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                                            [expr {max($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
        }
    }
    return $joins
}

# One Via2 for each run of stubs less than a cut and the Via2 space apart,
# which their joins hold in one piece, at the run's first stub.
proc yt::route::via_places {xs} {
    set reach [expr {[rule cut] + [rule cut_space]}]
    set places {}
    set last ""
    foreach x [lsort -integer -unique $xs] {
        if {$last eq "" || $x - $last >= $reach} {
            lappend places $x
        }
        set last $x
    }
    return $places
}

# Tracks in order of the total stub length that they would need.
proc yt::route::track_order {net} {
    variable anchors
    variable tracks
    set scored {}
    foreach track $tracks {
        set length 0
        foreach point [dict get $anchors $net] {
            lassign $point x y
            incr length [expr {abs($y - $track)}]
        }
        lappend scored [list $length $track]
    }
    return [lmap item [lsort -integer -index 0 $scored] {lindex $item 1}]
}

# Route one net: the first track, and tap where it needs one, on which every
# shape keeps its space from the shapes of other nets.
proc yt::route::route_net {net} {
    variable anchors
    variable taps
    variable shapes
    variable routed

    # The net's own pads give way to its stubs
    set kept {}
    foreach shape $shapes {
        lassign $shape layer owner
        if {$owner ne $net} {
            lappend kept $shape
        }
    }
    set others $kept

    set standing [lmap shape $shapes {
        expr {[lindex $shape 1] eq $net ? $shape : [continue]}
    }]

    set tap_xs [list ""]
    if {[dict exists $taps $net]} {
        lassign [dict get $taps $net] tap_y tap_xs
        set tap_xs [centre_first $tap_xs [dict get $anchors $net]]
    }
    foreach track [track_order $net] {
        if {![clear_of_anchors $net $track]} {
            continue
        }
        foreach tap_x $tap_xs {
            lassign [plan $net $track $tap_x] candidates xs vias
            set saved $shapes
            set shapes $others
            set ok [free $candidates]
            set shapes $saved
            if {$ok && [own_notch $candidates $standing] eq ""} {
                lappend shapes {*}$candidates
                dict set routed $net [list $track $tap_x $xs $candidates $vias]
                return
            }
        }
    }
    # Name the first clash on the nearest track that clears the anchors
    set track ""
    foreach candidate [track_order $net] {
        if {[clear_of_anchors $net $candidate]} {
            set track $candidate
            break
        }
    }
    if {$track eq ""} {
        error "router: net $net finds no track 300 nm clear of its anchors"
    }
    lassign [plan $net $track [lindex $tap_xs 0]] candidates
    set saved $shapes
    set shapes $others
    set found ""
    foreach shape $candidates {
        foreach other $shapes {
            if {[clash $shape $other] && $found eq ""} {
                set found "$shape against $other"
            }
        }
    }
    set shapes $saved
    if {$found eq ""} {
        lassign [own_notch $candidates $standing] shape other
        set found "$shape against $other of its own net"
    }
    error "router: net $net finds no free track; at y = $track nm, $found"
}

# A track passes 300 nm or more from every anchor of the net, so that its
# Via2 never lands on a Via1 pad, whose Metal2 lacks the endcap of V2.c1.
proc yt::route::clear_of_anchors {net track} {
    variable anchors
    foreach point [dict get $anchors $net] {
        if {abs([lindex $point 1] - $track) < 300} {
            return 0
        }
    }
    return 1
}

# Tap places sorted by their distance from the middle of the net's anchors.
proc yt::route::centre_first {xs points} {
    set sum 0
    foreach point $points {
        incr sum [lindex $point 0]
    }
    set middle [expr {$sum / max(1, [llength $points])}]
    set scored [lmap x $xs {list [expr {abs($x - $middle)}] $x}]
    return [lmap item [lsort -integer -index 0 $scored] {lindex $item 1}]
}

# Route every net with anchors, the widest first, and draw the result. A
# net that finds no track is moved to the front and all are routed again,
# up to attempts times, since an earlier net may have taken its only way.
proc yt::route::run {{attempts 20}} {
    variable anchors
    variable shapes
    variable routed
    set spans {}
    dict for {net points} $anchors {
        set xs [lmap point $points {lindex $point 0}]
        set span [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        lappend spans [list $span $net]
    }
    set order [lmap item [lsort -integer -decreasing -index 0 $spans] {lindex $item 1}]
    set start $shapes
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set shapes $start
        set routed [dict create]
        set failed ""
        foreach net $order {
            if {[catch {route_net $net} message]} {
                set failed $net
                break
            }
        }
        if {$failed eq ""} {
            draw
            return $attempt
        }
        set order [linsert [lsearch -all -inline -not -exact $order $failed] 0 $failed]
    }
    error "$message, after $attempts orders of the nets"
}

proc yt::route::draw {} {
    variable routed
    dict for {net result} $routed {
        lassign $result track tap_x xs candidates vias
        foreach shape $candidates {
            lassign $shape layer owner x1 y1 x2 y2
            ::yt::rect $layer $x1 $y1 $x2 $y2
        }
        foreach x $vias {
            via2 $x $track
        }
    }
}

# Via2 of one cut at (x, y) on a vertical stub and a horizontal track.
proc yt::route::via2 {x y} {
    set half [expr {[rule cut] / 2}]
    ::yt::rect via2 [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]
}

# Number of tracks in use and the nets on each, for the room line.
proc yt::route::summary {} {
    variable routed
    set used [dict create]
    dict for {net result} $routed {
        dict lappend used [lindex $result 0] $net
    }
    return $used
}
