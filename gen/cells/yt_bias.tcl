# ============================================================================
# yt_bias.tcl  Replica bias cell, drawn from cdl/yt_bias.cdl
# ============================================================================

namespace eval yt::bias {}

namespace eval yt::cell {}

# ============================================================================
# Device sizes
# ============================================================================

# Devices of the bias cell that copy no gate device, with their width,
# length and fingers. A wide pMOS is split into fingers of equal length,
# since the upper half holds no pMOS wider than about 1.9 um; the widths of
# a device's fingers add up to its schematic width.
proc yt::bias::sizes {} {
    return {
        MCG   {0.20  0.50  {0.20}}
        MPB   {4.00  2.00  {1.34 1.33 1.33}}
        MS1   {4.80  2.00  {1.60 1.60 1.60}}
        MS2   {4.80  2.00  {1.60 1.60 1.60}}
        MC1   {2.20  0.50  {1.10 1.10}}
        MC2   {2.20  0.50  {1.10 1.10}}
        MPD   {4.00  2.00  {1.34 1.33 1.33}}
        MPO   {4.00  2.00  {1.34 1.33 1.33}}
        MP1   {2.00  1.00  {1.00 1.00}}
        MPV   {2.00  1.00  {1.00 1.00}}
        MP2   {2.00  1.00  {1.00 1.00}}
        MP3   {2.00  1.00  {1.00 1.00}}
        MSU   {0.15  2.00  {0.15}}
        MCF   {12.00 12.00 {1.50 1.50 1.50 1.50 1.50 1.50 1.50 1.50}}
        MCP   {9.00  10.00 {1.80 1.80 1.80 1.80 1.80}}
        MN1   {0.15  16.00 {0.15}}
        MN2   {0.15  16.00 {0.15}}
        MTN1  {0.15  20.00 {0.15}}
        MTN2  {0.15  20.00 {0.15}}
        MN3   {0.15  20.00 {0.15}}
        MN4   {0.15  20.00 {0.15}}
        MA1   {1.20  16.00 {1.20}}
        MA2   {1.20  16.00 {1.20}}
        MM1   {0.50  20.00 {0.50}}
        MM2   {0.50  20.00 {0.50}}
        MCS   {1.00  20.00 {1.00}}
        MM3   {1.00  20.00 {1.00}}
    }
}

# ============================================================================
# Rows
# ============================================================================

# One item of a row: a device finger, an ntap1 or a gap. A finger is
#   {device NAME TYPE W L GATE_SIDE FLIP D S G}
# with the nets of its drain, source and gate; FLIP puts the drain on the
# right. A tie is {tap NET} and a gap {gap NANOMETRES}.
proc yt::bias::finger {name type w l side flip d s g} {
    return [list device $name $type $w $l $side $flip $d $s $g]
}

# Fingers of one device of the size table, the first with its drain on
# the right when first_flip is 1 and each next one mirrored, so that
# neighbouring fingers face drain to drain and source to source. The
# fingers' widths must add up to the device's width.
proc yt::bias::fingers {name type side first_flip d s g} {
    lassign [dict get [sizes] $name] w l widths
    if {abs([::tcl::mathop::+ {*}$widths] - $w) > 1e-6} {
        error "generator: yt_bias $name fingers add up to\
               [::tcl::mathop::+ {*}$widths] um, not $w um"
    }
    set items {}
    set index 0
    foreach width $widths {
        set label [expr {[llength $widths] > 1 ? "$name$index" : $name}]
        lappend items [finger $label $type $width $l $side \
                           [expr {($first_flip + $index) % 2}] $d $s $g]
        incr index
    }
    return $items
}

# count fingers of a device from first on, with a tie at either end and
# between every two.
proc yt::bias::cap_items {fingers first count} {
    set items [list {tap VDD}]
    for {set i 0} {$i < $count} {incr i} {
        lappend items [lindex $fingers [expr {$first + $i}]]
        if {$i % 2 == 1 && $i < $count - 1} {
            lappend items {tap VDD}
        }
    }
    lappend items {tap VDD}
    return $items
}

# Fingers of MCF from first on, count of them, with a tie to IREF at
# either end and between every two.
proc yt::bias::mcf_items {first count} {
    lassign [dict get [sizes] MCF] w l widths
    set items [list {tap IREF}]
    for {set i 0} {$i < $count} {incr i} {
        set width [lindex $widths [expr {$first + $i}]]
        lappend items [finger MCF[expr {$first + $i}] p $width $l top [expr {$i % 2}] \
                           IREF IREF VBN]
        if {$i % 2 == 1} {
            lappend items {tap IREF}
        }
    }
    return $items
}

# Place the items of a row from x on, each device at the y that place_y
# gives it. Returns the placed items in order, each a dict.
proc yt::bias::place {items x place_y gap} {
    set placed {}
    set previous ""
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "gap"} {
            incr x [lindex $item 1]
            set previous ""
            continue
        }
        if {$kind eq "tap"} {
            set net [lindex $item 1]
            set tie [::yt::nm $::yt::template::tie_width]
            if {$previous ne ""} {
                incr x $gap
            }
            lappend placed [dict create kind tap net $net x1 $x x2 [expr {$x + $tie}]]
            set x [expr {$x + $tie}]
            set previous tap
            continue
        }
        lassign $item kind name type w l side flip d s g
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set geo [::yt::device_geometry $model $w $l $side]
        if {$previous ne ""} {
            incr x $gap
        }
        set y [{*}$place_y $geo $side]
        set placed_device [::yt::device $model $w $l $x $y $side $flip]
        # Unflipped, the kit's generator puts the drain on the left.
        set left  [expr {$flip ? "S" : "D"}]
        set right [expr {$flip ? "D" : "S"}]
        dict set placed_device kind device
        dict set placed_device name $name
        dict set placed_device type $type
        dict set placed_device w $w
        dict set placed_device l $l
        dict set placed_device side $side
        dict set placed_device nets [dict create D $d S $s G $g]
        dict set placed_device left $left
        dict set placed_device right $right
        lappend placed $placed_device
        set x [lindex [dict get $placed_device bbox] 2]
        set previous device
    }
    return $placed
}

# Height of a lower device: a gate below stands on the VBN track; a gate
# above leaves the device's columns level with a tail's, or at short_floor
# where they are too short for a standing Via1.
proc yt::bias::lower_y {column_floor short_floor geo side} {
    lassign [dict get $geo G] gx1 gy1 gx2 gy2
    lassign [dict get $geo D] dx1 dy1 dx2 dy2
    if {$side eq "bottom"} {
        return [expr {[::yt::track_center vbn] - ($gy1 + $gy2) / 2}]
    }
    if {$dy2 - $dy1 < 300} {
        return [expr {max($column_floor, $short_floor) - $dy1}]
    }
    return [expr {$column_floor - $dy1}]
}

# Height of an upper device: its columns start at column_floor, just clear
# of the VDD rail, as a load's do.
proc yt::bias::upper_y {column_floor geo side} {
    return [expr {$column_floor - [lindex [dict get $geo D] 1]}]
}

proc yt::bias::fixed_y {y geo side} {
    return $y
}

# Net and contact box of the column on one side of a device.
proc yt::bias::column {device side} {
    set terminal [dict get $device $side]
    return [list [dict get $device nets $terminal] [dict get $device $terminal]]
}

# ============================================================================
# Local wiring inside a row
# ============================================================================

# Facing columns of one net are bridged on Metal1, and so are the gate
# strips of neighbours that share a gate net and a gate height. A tie
# between two columns of its net is bridged to both.
proc yt::bias::join_neighbours {row} {
    set count [llength $row]
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $row $i]
        set b [lindex $row [expr {$i + 1}]]
        if {[dict get $a kind] eq "device" && [dict get $b kind] eq "device"} {
            lassign [column $a right] net_a box_a
            lassign [column $b left] net_b box_b
            if {$net_a eq $net_b && abs([lindex $box_b 0] - [lindex $box_a 2]) < 1500} {
                bridge $box_a $box_b
            }
        }
    }

    # Gate strips join across a tie between them
    set before ""
    foreach item $row {
        if {[dict get $item kind] ne "device"} {
            continue
        }
        if {$before ne "" && [same_gate $before $item]} {
            lassign [dict get $before G] ax1 ay1 ax2 ay2
            lassign [dict get $item G] bx1 by1 bx2 by2
            ::yt::rect metal1 [expr {min($ax2, $bx2)}] $ay1 [expr {max($ax1, $bx1)}] $ay2
        }
        set before $item
    }
}

# Metal1 between facing columns, 50 nm short of their ends where they
# overlap enough, so that a wide bridge keeps M1.e from a gate strip that
# runs past it; columns that barely overlap take the template's bridge.
proc yt::bias::bridge {left right} {
    lassign $left a b c d
    lassign $right e f g h
    set y1 [expr {max($b, $f) + 50}]
    set y2 [expr {min($d, $h) - 50}]
    if {$y2 - $y1 < [::yt::nm $::yt::template::rule(M1.a)]} {
        ::yt::bridge $left $right
        return
    }
    ::yt::rect metal1 [expr {$a - 50}] $y1 [expr {$g + 50}] $y2
}

# Neighbours whose gate strips share a net and a height.
proc yt::bias::same_gate {a b} {
    if {[dict get $a nets G] ne [dict get $b nets G]} {
        return 0
    }
    lassign [dict get $a G] ax1 ay1 ax2 ay2
    lassign [dict get $b G] bx1 by1 bx2 by2
    return [expr {$ay1 == $by1 && $ay2 == $by2}]
}

# A diode's drain column joined to its own gate strip, around the gap
# between them on the gate's side.
proc yt::bias::diode {device} {
    set nets [dict get $device nets]
    if {[dict get $nets G] ne [dict get $nets D]} {
        return
    }
    lassign [dict get $device D] cx1 cy1 cx2 cy2
    lassign [dict get $device G] gx1 gy1 gx2 gy2
    if {[dict get $device side] eq "top"} {
        ::yt::rect metal1 [expr {$cx1 - 50}] $cy2 [expr {$cx2 + 50}] $gy2
        if {$cx2 < $gx1} {
            ::yt::rect metal1 $cx2 $gy1 $gx1 $gy2
        } else {
            ::yt::rect metal1 $gx2 $gy1 $cx1 $gy2
        }
    } else {
        ::yt::rect metal1 [expr {$cx1 - 50}] $gy1 [expr {$cx2 + 50}] $cy1
        if {$cx2 < $gx1} {
            ::yt::rect metal1 $cx2 $gy1 $gx1 $gy2
        } else {
            ::yt::rect metal1 $gx2 $gy1 $cx1 $gy2
        }
    }
}

# ============================================================================
# Exits
# ============================================================================

# Places where the nets of a row leave it: one contact column of each
# bridged pair and one gate strip of each run of joined strips. A diode
# leaves through its gate, and rails, bias gates on their tracks and the
# replica loads' gates are wired on their own. Each exit is
#   {column|gate NET BOX DEVICE TOWARD}
# with TOWARD the direction in which its stub leaves.
proc yt::bias::exits {row toward} {
    set exits {}
    set before ""
    set before_device ""
    set last_gate ""
    foreach item $row {
        if {[dict get $item kind] ne "device"} {
            set before $item
            continue
        }
        foreach side {left right} {
            set terminal [dict get $item $side]
            set net [dict get $item nets $terminal]
            if {$net in {VDD VSS}} {
                continue
            }
            if {$terminal eq "D" && [dict get $item nets G] eq $net} {
                continue
            }
            if {$side eq "left" && $before ne "" && [right_net $before] eq $net} {
                continue
            }
            lappend exits [list column $net $terminal $item $toward]
        }
        set gate_net [dict get $item nets G]
        set joined [expr {$before_device ne "" && [same_gate $before_device $item]}]
        set own [expr {$gate_net in {VDD VSS VBP}
                       || ($gate_net eq "VBN" && [dict get $item side] eq "bottom")}]
        if {$joined && !$own && $last_gate ne ""} {
            # A joined strip may take the run's via
            set run [lindex $exits $last_gate 3]
            lset exits $last_gate 3 [concat $run [list $item]]
        } elseif {!$own} {
            lappend exits [list gate $gate_net [dict get $item G] [list $item] $toward]
            set last_gate [expr {[llength $exits] - 1}]
        } else {
            set last_gate ""
        }
        set before $item
        set before_device $item
    }
    return $exits
}

# Net on the right of a row item: a tie's own, or a device's right column.
proc yt::bias::right_net {item} {
    if {[dict get $item kind] eq "tap"} {
        return [dict get $item net]
    }
    return [dict get $item nets [dict get $item right]]
}

# Via1 on a contact column, its pad kept inside the column at the end that
# faces the stub. A column too short for a standing pad takes a lying one
# at its middle, no higher than the column on the gate's side, and grown
# to the least area of M1.d: over the channel of a long device, or else
# away from the gate.
proc yt::bias::column_anchor {net device terminal toward} {
    lassign [dict get $device $terminal] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$y2 - $y1 >= 300} {
        if {$toward eq "up"} {
            set y [expr {$y2 - 150}]
        } else {
            set y [expr {$y1 + 150}]
        }
        ::yt::rect metal1 [expr {$x1 - 50}] [expr {$y - 150}] [expr {$x2 + 50}] [expr {$y + 150}]
        ::yt::route::anchor $net $x $y v
        return $x
    }

    # A lying pad over a short lower column keeps M2.b from VBN
    set y [expr {($y1 + $y2) / 2}]
    if {$toward eq "up"} {
        set y [expr {max($y, [::yt::track_center vbn] + 100 + [::yt::route::rule space] + 100)}]
    }
    set pad_x1 [expr {$x - 150}]
    set pad_x2 [expr {$x + 150}]
    set pad_y1 [expr {$y - 105}]
    set pad_y2 [expr {$y + 105}]
    if {[dict get $device l] >= 0.6} {
        set inward [expr {$terminal eq [dict get $device left] ? 1 : -1}]
        if {$inward > 0} {
            set pad_x2 [expr {$x + 450}]
        } else {
            set pad_x1 [expr {$x - 450}]
        }
    } elseif {[dict get $device side] eq "top"} {
        set pad_y2 [expr {min($pad_y2, $y2 + 25)}]
        set pad_y1 [expr {$pad_y2 - 320}]
    } else {
        set pad_y1 [expr {max($pad_y1, $y1 - 25)}]
        set pad_y2 [expr {$pad_y1 + 320}]
    }
    ::yt::rect metal1 $pad_x1 $pad_y1 $pad_x2 $pad_y2
    ::yt::route::anchor $net $x $y h
    return $x
}

# Via1 on a gate strip at the point nearest its middle that lies 455 nm
# (a lying pad and a stub at the Metal2 space) from every column stub, up
# to 300 nm past either end of the strip, which Metal1 lengthens. Of a run
# of joined strips, the first device that has such a point takes it.
# Without a net the Via1 is drawn alone, for a stub of the caller's.
proc yt::bias::gate_anchor {devices columns {net ""}} {
    foreach device $devices {
        set x [gate_point $device $columns]
        if {$x eq ""} {
            continue
        }
        # The pad is as wide as M1.d asks of a lone pad, and the strip runs
        # to it at its own height, so that no part of the pad's height
        # overhangs a column beside the strip.
        lassign [dict get $device G] gx1 gy1 gx2 gy2
        set y [expr {($gy1 + $gy2) / 2}]
        ::yt::rect metal1 [expr {$x - 215}] [expr {$y - 105}] [expr {$x + 215}] [expr {$y + 105}]
        ::yt::rect metal1 [expr {min($gx1 - 50, $x)}] $gy1 [expr {max($gx2 + 50, $x)}] $gy2

        # A diode's strap and the pad are filled into one shape, which
        # leaves no M1.b notch between them.
        if {[dict get $device nets D] eq [dict get $device nets G]} {
            lassign [dict get $device D] cx1 cy1 cx2 cy2
            if {$cx2 < $x} {
                ::yt::rect metal1 [expr {$cx1 - 50}] [expr {$y - 105}] $x [expr {$y + 105}]
            } else {
                ::yt::rect metal1 $x [expr {$y - 105}] [expr {$cx2 + 50}] [expr {$y + 105}]
            }
        }
        if {$net eq ""} {
            ::yt::via1 $x $y h
        } else {
            ::yt::route::anchor $net $x $y h
        }
        return [list $x $y]
    }
    set device [lindex $devices 0]
    set near [lmap column $columns {
        expr {abs($column - [lindex [dict get $device G] 0]) < 2000 ? $column : [continue]}
    }]
    error "generator: yt_bias [dict get $device name] has no room for a gate via;\
           gate [dict get $device G], column stubs at $near nm"
}

proc yt::bias::gate_point {device columns} {
    lassign [dict get $device G] gx1 gy1 gx2 gy2
    set middle [expr {($gx1 + $gx2) / 2}]
    for {set step 0} {$step <= 600} {incr step 5} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            if {$x < $gx1 - 300 || $x > $gx2 + 300} {
                continue
            }
            set clear 1
            foreach column $columns {
                if {abs($x - $column) < 455} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    return ""
}

# Draw the exits of nets that reach more than one place: columns first,
# then gates clear of the column stubs of their own half. taps names the
# nets that also meet a bias track. Returns the x of the column stubs of
# each half, under the direction in which they leave.
proc yt::bias::draw_exits {exits taps} {
    set count [dict create]
    foreach net $taps {
        dict incr count $net
    }
    foreach exit $exits {
        dict incr count [lindex $exit 1]
    }
    set columns [dict create up {} down {}]
    foreach exit $exits {
        lassign $exit kind net box device toward
        if {$kind eq "column" && [dict get $count $net] > 1} {
            dict lappend columns $toward [column_anchor $net $device $box $toward]
        }
    }
    foreach exit $exits {
        lassign $exit kind net box device toward
        if {$kind eq "gate" && [dict get $count $net] > 1} {
            gate_anchor $device [dict get $columns $toward] $net
        }
    }
    return $columns
}

# ============================================================================
# Drawing
# ============================================================================

proc yt::cell::yt_bias {params} {
    upvar #0 ::yt::template::rule rule
    set edge       [::yt::nm $::yt::template::active_edge]
    set ring       [::yt::nm [dict get $params guard_width]]
    set gap        [::yt::nm $::yt::template::device_gap]
    set m1space    [::yt::nm $rule(M1.b)]
    set wide       [::yt::nm $rule(M1.e)]
    set nwell_edge [::yt::nm $::yt::template::nwell_edge]
    set island_gap [::yt::nm $::yt::template::island_space]
    set enclose    [::yt::nm $rule(NW.e)]
    set tie        [::yt::nm $::yt::template::tie_width]
    set height     [::yt::nm $::yt::template::height]
    set vbn_y      [::yt::track_center vbn]
    set vbp_y      [::yt::track_center vbp]
    set vdd_y      [::yt::nm [::yt::template::vdd_line]]
    set half_rail  [expr {[::yt::nm $::yt::template::rail_width] / 2}]
    set rail_top   [expr {$vdd_y + $half_rail}]
    set rail_bottom [expr {$vdd_y - $half_rail}]

    # Copies of gate devices take the generator's gate sizes
    set tail [list [dict get $params tail_w] [dict get $params tail_l]]
    set pair [list [dict get $params pair_w] [dict get $params pair_l]]
    set load [list [dict get $params load_w] [dict get $params load_l]]

    # ------------------------------------------------------------------------
    # Heights
    # ------------------------------------------------------------------------
    # A tail stands with its gate strip on the VBN track. Every other lower
    # device's columns start level with the tail's, or higher where they are
    # too short for a standing Via1, so that a Via1 pad keeps M2.b from VBN.
    set tail_geo [::yt::device_geometry sg13_lv_nmos {*}$tail bottom]
    lassign [::yt::center [dict get $tail_geo G]] unused tail_gate
    set tail_y [expr {$vbn_y - $tail_gate}]
    set column_floor [expr {$tail_y + [lindex [dict get $tail_geo D] 1]}]
    # A short column's lying pad, 100 nm either side of its middle, keeps
    # the Metal2 space from the VBN track; its middle lies half a contact,
    # 80 nm, above the column's foot.
    set short_floor  [expr {$vbn_y + 100 + [::yt::route::rule space] + 100 - 80}]

    set lower_rule [list ::yt::bias::lower_y $column_floor $short_floor]
    set upper_rule [list ::yt::bias::upper_y [expr {$rail_top + $m1space + 70}]]

    # ------------------------------------------------------------------------
    # Lower row: every nMOS, in one ptap1 ring
    # ------------------------------------------------------------------------
    set f ::yt::bias::finger
    set fingers ::yt::bias::fingers
    set items {}
    # Reference: tail copy under the pair copy
    lappend items [$f MT1 n {*}$tail bottom 1 C1 VSS VBN]
    lappend items [$f MPR1 n {*}$pair top 1 IREF C1 VDD]
    # Regulator tail, with its pair in a second row above it
    lappend items {*}[$fingers MTN1 n bottom 0 TN TM VBN]
    lappend items {*}[$fingers MTN2 n bottom 0 TM VSS VBN]
    lappend items {*}[$fingers MN3 n top 0 N3 VSS N3]
    lappend items {*}[$fingers MN4 n top 1 VBN VSS N3]
    # Replica, four tails and pair copies
    foreach half {a c} other {b d} {
        lappend items [$f MT2$half n {*}$tail bottom 1 C2 VSS VBN]
        lappend items [$f MPR2$half n {*}$pair top 1 R2 C2 VDD]
        lappend items [$f MPR2$other n {*}$pair top 0 R2 C2 VDD]
        lappend items [$f MT2$other n {*}$tail bottom 0 C2 VSS VBN]
    }
    # Amplifier
    lappend items [$f MTA n {*}$tail bottom 1 TA VSS VBN]
    lappend items {*}[$fingers MA1 n top 1 D1 TA R2]
    lappend items {*}[$fingers MA2 n top 0 D2 TA VREF]
    lappend items [$f MTB n {*}$tail bottom 1 PB VSS VBN]
    lappend items [$f MTG n {*}$tail bottom 1 CG VSS VBN]
    lappend items {*}[$fingers MM1 n top 0 O1 VSS O1]
    lappend items {*}[$fingers MCS n top 1 VBP VSS O1]
    lappend items {*}[$fingers MM2 n top 0 O2 VSS O2]
    lappend items {*}[$fingers MM3 n top 1 PD VSS O2]

    set x [expr {$edge + $ring + $gap}]
    set lower [::yt::bias::place $items $x $lower_rule $gap]
    set by_name [dict create]
    foreach item $lower {
        dict set by_name [dict get $item name] $item
    }
    set ring_x2 [expr {[lindex [dict get [lindex $lower end] bbox] 2] + $gap + $ring}]

    # Second row: the regulator pair over its tail, clear of the drain
    # column of MTN1 and the source column of MTN2 on either side
    set mtn1 [dict get $by_name MTN1]
    set mtn2 [dict get $by_name MTN2]
    set pair_floor [expr {[lindex [dict get $mtn1 bbox] 3] + $gap}]
    set second_items [concat [$fingers MN1 n top 0 P1 TN IREF] \
                             [$fingers MN2 n top 1 P2 TN VREF]]
    set second_x [expr {[lindex [dict get $mtn1 D] 2] + 50 + 700}]
    set second [::yt::bias::place $second_items $second_x \
                    [list ::yt::bias::fixed_y $pair_floor] $gap]
    foreach item $second {
        dict set by_name [dict get $item name] $item
    }
    set second_end [lindex [dict get [lindex $second end] bbox] 2]
    if {$second_end + 700 > [lindex [dict get $mtn2 S] 0]} {
        error "generator: yt_bias regulator pair overhangs the source of MTN2"
    }

    # ------------------------------------------------------------------------
    # Upper row: pMOS in VDD wells, the replica island and the MCF islands
    # ------------------------------------------------------------------------
    set groups {}
    # The VBP capacitor's fingers fill three gaps that the other groups
    # leave in the upper half.
    set capacitor [$fingers MCP p top 0 VDD VDD VBP]
    lappend groups [list VDD 0 [::yt::bias::cap_items $capacitor 0 1]]

    # Well A: start-up device and the regulator's mirrors
    set items [list {tap VDD}]
    lappend items {*}[$fingers MSU p top 0 VBN IREF VREF]
    lappend items {*}[$fingers MP1 p top 1 P1 VDD P1]
    lappend items {*}[$fingers MPV p top 1 VBN VDD P1]
    lappend items {tap VDD}
    lappend items {*}[$fingers MP2 p top 1 P2 VDD P2]
    lappend items {*}[$fingers MP3 p top 1 N3 VDD P2]
    lappend items {tap VDD}
    lappend groups [list VDD [lindex [dict get $mtn1 bbox] 0] $items]

    # First half of MCF, in an island on IREF
    lappend groups [list IREF 0 [::yt::bias::mcf_items 0 4]]

    # Replica loads in an island on R2, ties between drains
    set items {}
    lappend items [$f ML2a p {*}$load top 1 R2 VDD VBP]
    lappend items {tap R2}
    lappend items [$f ML2b p {*}$load top 0 R2 VDD VBP]
    lappend items [$f ML2c p {*}$load top 1 R2 VDD VBP]
    lappend items {tap R2}
    lappend items [$f ML2d p {*}$load top 0 R2 VDD VBP]
    lappend groups [list R2 [lindex [dict get $by_name MT2a bbox] 0] $items]
    lappend groups [list VDD 0 [::yt::bias::cap_items $capacitor 1 2]]

    # Well B: the amplifier's pMOS
    set items [list {tap VDD}]
    lappend items {*}[$fingers MS1 p top 1 D1 VDD PB]
    lappend items {*}[$fingers MPB p top 1 PB VDD PB]
    lappend items {*}[$fingers MS2 p top 1 D2 VDD PB]
    lappend items {tap VDD}
    lappend items {*}[$fingers MC1 p top 1 O1 D1 CG]
    lappend items {*}[$fingers MCG p top 0 CG VDD CG]
    lappend items {*}[$fingers MC2 p top 1 O2 D2 CG]
    lappend items {tap VDD}
    lappend items {*}[$fingers MPD p top 1 PD VDD PD]
    lappend items {*}[$fingers MPO p top 1 VBP VDD PD]
    lappend items {tap VDD}
    lappend groups [list VDD [lindex [dict get $by_name MTA bbox] 0] $items]

    # Second half of MCF
    lappend groups [list IREF 0 [::yt::bias::mcf_items 4 4]]

    # Rest of the VBP capacitor
    lappend groups [list VDD 0 [::yt::bias::cap_items $capacitor 3 2]]

    # Place the groups left to right, each at its target or past the last
    set upper {}
    set wells {}
    set x $nwell_edge
    set last_net ""
    foreach group $groups {
        lassign $group net target items
        if {$last_net eq ""} {
            set start $x
        } elseif {$net eq $last_net} {
            # Wells of one net abut and merge into one
            set start $x
        } else {
            set start [expr {$x + $island_gap}]
        }
        set start [expr {max($start, $target)}]
        set placed [::yt::bias::place $items [expr {$start + $enclose}] $upper_rule 0]
        set well [::yt::bias::well $placed $enclose]
        if {$net eq $last_net} {
            lset wells end 1 2 [lindex $well 0]
        }
        lappend wells [list $net $well $placed]
        lappend upper {*}$placed
        set x [lindex $well 2]
        set last_net $net
    }

    # ------------------------------------------------------------------------
    # Width
    # ------------------------------------------------------------------------
    set needed [expr {max($ring_x2 + $edge, $x + $nwell_edge)}]
    set width [::yt::snap_up $needed [::yt::nm $::yt::template::pitch_x]]

    # ------------------------------------------------------------------------
    # Lower ring, rails and local wiring
    # ------------------------------------------------------------------------
    set ring_x2 [expr {$width - $edge}]
    set ring_y1 [expr {-$tie / 2}]
    set ring_y2 [expr {$rail_bottom - $wide}]
    ::yt::ptap_ring $edge $ring_y1 $ring_x2 $ring_y2 $ring
    set ring_inner [expr {$ring_y2 - $ring}]

    ::yt::bias::join_neighbours $lower
    ::yt::bias::join_neighbours $second
    foreach item [concat $lower $second] {
        ::yt::bias::diode $item
        ::yt::bias::lower_rails $item $ring_inner
    }

    # ------------------------------------------------------------------------
    # Upper wells, ties and local wiring
    # ------------------------------------------------------------------------
    set vbp_taps {}
    set upper_exits {}
    foreach entry $wells {
        lassign $entry net well placed
        ::yt::rect nwell {*}$well
        # The replica island's net is labelled on its first tie, since no
        # port names it and its junction is read from the GDS by that name.
        ::yt::bias::upper_ties $placed $net $rail_top [expr {$net eq "R2"}]
        ::yt::bias::join_neighbours $placed
        foreach item $placed {
            if {[dict get $item kind] ne "device"} {
                continue
            }
            ::yt::bias::diode $item
            foreach terminal {D S} {
                lassign [dict get $item $terminal] a b c d
                if {[dict get $item nets $terminal] eq "VDD"} {
                    ::yt::rect metal1 [expr {$a - 50}] [expr {$rail_top - 10}] [expr {$c + 50}] $d
                }
            }
        }
        set exits [::yt::bias::exits $placed down]
        if {$net eq "IREF"} {
            # The strap joins every column and tie of MCF, so one column
            # leaves for all of them.
            ::yt::bias::mcf_strap $placed $rail_top
            set first_column 1
            set kept {}
            foreach exit $exits {
                if {[lindex $exit 0] eq "column"} {
                    if {!$first_column} {
                        continue
                    }
                    set first_column 0
                }
                lappend kept $exit
            }
            set exits $kept
        }
        if {[::yt::bias::gates_on $placed VBP]} {
            lappend vbp_taps {*}[::yt::bias::load_gates $placed $vbp_y]
        }
        lappend upper_exits {*}$exits
    }

    # ------------------------------------------------------------------------
    # Exits, bias tracks and the pair copies' gates
    # ------------------------------------------------------------------------
    set route_ys {}
    for {set index 3} {$index <= 15} {incr index} {
        lappend route_ys [::yt::nm [::yt::template::track_y $index]]
    }
    ::yt::route::reset $route_ys

    # Bias tracks and their Via1s stand first
    ::yt::route::obstacle metal2 VBN 0 [expr {$vbn_y - 100}] $width [expr {$vbn_y + 100}]
    ::yt::route::obstacle metal2 VBP 0 [expr {$vbp_y - 100}] $width [expr {$vbp_y + 100}]
    set vbn_taps {}
    foreach item $lower {
        if {[dict get $item side] eq "bottom"} {
            lassign [::yt::center [dict get $item G]] gx
            ::yt::via1 $gx $vbn_y v
            ::yt::route::obstacle metal2 VBN [expr {$gx - 100}] [expr {$vbn_y - 145}] \
                                              [expr {$gx + 100}] [expr {$vbn_y + 145}]
            lappend vbn_taps $gx
        }
    }
    foreach x $vbp_taps {
        ::yt::route::obstacle metal2 VBP [expr {$x - 100}] [expr {$vbp_y - 145}] \
                                          [expr {$x + 100}] [expr {$vbp_y + 145}]
    }
    ::yt::route::tap VBN $vbn_y $vbn_taps
    ::yt::route::tap VBP $vbp_y $vbp_taps

    set exits [concat [::yt::bias::exits $lower up] [::yt::bias::exits $second up] $upper_exits]
    set columns [::yt::bias::draw_exits $exits {VBN VBP}]

    # Pair copies' gates to the VDD rail on Metal2
    foreach item $lower {
        if {[dict get $item nets G] eq "VDD"} {
            lassign [::yt::bias::gate_anchor [list $item] [dict get $columns up]] gx gy
            ::yt::via1 $gx $vdd_y v
            ::yt::rect metal2 [expr {$gx - 100}] $gy [expr {$gx + 100}] $vdd_y
            ::yt::route::obstacle metal2 VDD [expr {$gx - 145}] [expr {$gy - 100}] \
                                              [expr {$gx + 145}] [expr {$vdd_y + 145}]
        }
    }

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------
    # The LEF blocks Metal3 over the band of the tracks, so that no router
    # runs a signal there beside the cell's high-impedance nets. The block
    # goes into the LEF alone: Magic's obstruction layer in the layout would
    # shield the wires under it in Magic's extraction.
    set first_track [lindex $route_ys 0]
    set last_track  [lindex $route_ys end]
    set ::yt::views::blocked(yt_bias) [list Metal3 0 [expr {$first_track - 500}] \
                                            $width [expr {$last_track + 300}]]

    set attempts [::yt::route::run]
    set used [::yt::route::summary]
    set nets [llength [concat {*}[dict values $used]]]
    puts "room: yt_bias $nets nets on [dict size $used] of [llength $route_ys] Metal3 tracks,\
          routed at order $attempts"

    # ------------------------------------------------------------------------
    # Room checks against the template
    # ------------------------------------------------------------------------
    set tallest ""
    set top 0
    foreach item [concat $lower $second] {
        set y [lindex [dict get $item bbox] 3]
        if {$y > $top} {
            set top $y
            set tallest [dict get $item name]
        }
    }
    if {$top + $gap > $ring_inner} {
        error "generator: yt_bias $tallest reaches [expr {$top / 1000.0}] um,\
               beyond the lower ring's [expr {($ring_inner - $gap) / 1000.0}] um"
    }
    set well_top [expr {$height - $nwell_edge}]
    foreach entry $wells {
        if {[lindex $entry 1 3] > $well_top} {
            error "generator: a yt_bias NWell reaches [expr {[lindex $entry 1 3] / 1000.0}] um,\
                   beyond the template's [expr {$well_top / 1000.0}] um"
        }
    }

    # ------------------------------------------------------------------------
    # Frame and pins
    # ------------------------------------------------------------------------
    ::yt::frame $width
    ::yt::vss_ties $width

    set pins [list]
    lappend pins [list IREF [::yt::pin_pad [dict get $by_name MN1 G]] input]
    lappend pins [list VREF [::yt::pin_pad [dict get $by_name MN2 G]] input]
    return [list $width $pins]
}

# ============================================================================
# Parts of the drawing
# ============================================================================

# NWell over a group: the devices' own outlines, and NW.e around each tie.
proc yt::bias::well {placed enclose} {
    set xs {}
    set bottoms {}
    set tops {}
    foreach item $placed {
        if {[dict get $item kind] eq "device"} {
            lassign [dict get $item bbox] x1 y1 x2 y2
            lassign [dict get $item D] cx1 cy1 cx2 cy2
            lappend xs $x1 $x2
            lappend bottoms $y1
            lappend tops [expr {$cy2 + 70 + 310}]
        } else {
            lappend xs [expr {[dict get $item x1] - $enclose}] [expr {[dict get $item x2] + $enclose}]
        }
    }

    # The well's top is the highest p+ diffusion plus NW.c, below the gates
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$bottoms] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$tops]]
}

# Lower devices: VSS columns to the ptap1 strip below a device whose gate
# is on top, or to the ring's upper side above one whose gate is below.
proc yt::bias::lower_rails {item ring_inner} {
    foreach terminal {D S} {
        if {[dict get $item nets $terminal] ne "VSS"} {
            continue
        }
        lassign [dict get $item $terminal] a b c d
        if {[dict get $item side] eq "top"} {
            set strip_top [expr {[::yt::nm $::yt::template::tie_width] / 2}]
            ::yt::rect metal1 [expr {$a - 50}] [expr {$strip_top - 10}] [expr {$c + 50}] $d
        } else {
            ::yt::rect metal1 [expr {$a - 50}] $b [expr {$c + 50}] [expr {$ring_inner + 10}]
        }
    }
}

# ntap1 strips of an upper group: to the VDD rail in a VDD well, and to the
# neighbouring columns of an island's own net.
proc yt::bias::upper_ties {placed net rail_top {named 0}} {
    upvar #0 ::yt::template::rule rule
    set count [llength $placed]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $placed $i]
        if {[dict get $item kind] ne "tap"} {
            continue
        }
        set x1 [dict get $item x1]
        set x2 [dict get $item x2]
        set y1 [expr {$rail_top + [::yt::nm $rule(M1.b)] + 70}]
        set y2 [expr {$y1 + [::yt::nm $::yt::template::island_tie_height]}]
        ::yt::tap_strip ntap $x1 $y1 $x2 $y2
        if {$named} {
            ::yt::net_label $net metal1 $x1 $y1 $x2 $y2
            set named 0
        }
        if {$net eq "VDD"} {
            ::yt::rect metal1 $x1 [expr {$rail_top - 10}] $x2 $y2
            continue
        }
        # Bridge to the columns on either side
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} {
                continue
            }
            set other [lindex $placed $j]
            if {[dict get $other kind] ne "device"} {
                continue
            }
            set side [expr {$j < $i ? "right" : "left"}]
            lassign [column $other $side] column_net box
            if {$column_net ne $net} {
                continue
            }
            lassign $box a b c d
            if {$j < $i} {
                ::yt::rect metal1 [expr {$a - 50}] $y1 $x2 $y2
            } else {
                ::yt::rect metal1 $x1 $y1 [expr {$c + 50}] $y2
            }
        }
    }
}

# MCF's columns and ties joined by a Metal1 strap along their lower ends.
proc yt::bias::mcf_strap {placed rail_top} {
    set wide [::yt::nm $::yt::template::rule(M1.e)]
    set y1 [expr {$rail_top + $wide}]
    set y2 [expr {$y1 + 190}]
    set x1 ""
    set x2 ""
    foreach item $placed {
        if {[dict get $item kind] eq "device"} {
            foreach terminal {D S} {
                lassign [dict get $item $terminal] a b c d
                if {$x1 eq "" || $a - 50 < $x1} {set x1 [expr {$a - 50}]}
                if {$x2 eq "" || $c + 50 > $x2} {set x2 [expr {$c + 50}]}
                ::yt::rect metal1 [expr {$a - 50}] $y1 [expr {$c + 50}] $d
            }
        } else {
            set a [dict get $item x1]
            set c [dict get $item x2]
            if {$x1 eq "" || $a < $x1} {set x1 $a}
            if {$x2 eq "" || $c > $x2} {set x2 $c}
        }
    }
    ::yt::rect metal1 $x1 $y1 $x2 $y2
}

# Whether the devices of a group have their gates on one net.
proc yt::bias::gates_on {placed net} {
    foreach item $placed {
        if {[dict get $item kind] eq "device" && [dict get $item nets G] ne $net} {
            return 0
        }
    }
    return 1
}

# The gates of a group on VBP, the replica loads or the VBP capacitor,
# joined and taken up to the VBP track. Returns the
# x of each riser, where the VBP net may drop to its Metal3 track.
proc yt::bias::load_gates {placed vbp_y} {
    set devices [lmap item $placed {
        expr {[dict get $item kind] eq "device" ? $item : [continue]}
    }]
    set first [lindex $devices 0]
    set last  [lindex $devices end]
    lassign [dict get $first G] x1 y1
    lassign [dict get $last G] a b x2 y2
    ::yt::rect metal1 $x1 $y1 $x2 $y2
    set risers {}
    foreach item $devices {
        lassign [dict get $item G] a b c d
        set x [expr {($a + $c) / 2}]
        ::yt::rect metal1 [expr {$x - 105}] $b [expr {$x + 105}] [expr {$vbp_y + 150}]
        ::yt::via1 $x $vbp_y v
        lappend risers $x
    }
    return $risers
}
