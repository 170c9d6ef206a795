# ============================================================================
# draw.tcl  Magic drawing primitives for yt cells
# ============================================================================
#
# Coordinates are whole nanometres; yt::nm converts micrometres to them.

namespace eval yt {
    variable scratch ""
    variable device_cache [dict create]
    variable device_count 0
    variable probe_count 0
    variable current_cell ""
}

# ============================================================================
# Units and boxes
# ============================================================================

proc yt::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

proc yt::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc yt::snap_up {value step} {
    return [expr {int(ceil(double($value) / $step - 1e-9)) * $step}]
}

proc yt::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# ============================================================================
# Vias and contacts
# ============================================================================

# Via1 of one cut centred at (x, y); the Metal1 and Metal2 end caps run along
# the given direction (h or v).
proc yt::via1 {x y {direction h}} {
    set half   100
    set m1side 105
    set m1end  150
    set m2side 100
    set m2end  145
    if {$direction eq "h"} {
        rect metal1 [expr {$x - $m1end}] [expr {$y - $m1side}] \
                    [expr {$x + $m1end}] [expr {$y + $m1side}]
        rect metal2 [expr {$x - $m2end}] [expr {$y - $m2side}] \
                    [expr {$x + $m2end}] [expr {$y + $m2side}]
    } else {
        rect metal1 [expr {$x - $m1side}] [expr {$y - $m1end}] \
                    [expr {$x + $m1side}] [expr {$y + $m1end}]
        rect metal2 [expr {$x - $m2side}] [expr {$y - $m2end}] \
                    [expr {$x + $m2side}] [expr {$y + $m2end}]
    }
    rect via1 [expr {$x - $half}] [expr {$y - $half}] \
              [expr {$x + $half}] [expr {$y + $half}]
}

# A strip of tap diffusion with a row of contacts and Metal1 over it.
# kind is ptap or ntap. An ntap1 is drawn with Magic's nsd type: its ntap
# type makes the GDS writer put nBuLay under the whole NWell, which breaks
# NBL.a and reads back as a pnp in any island under 2.28 um. Both types write
# the same Activ, Cont and Metal1.
proc yt::tap_strip {kind x1 y1 x2 y2} {
    set types [dict create ptap {ptap ptapc} ntap {nsd nsc}]
    lassign [dict get $types $kind] diffusion contact
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set inset [nm $::yt::template::rule(Cnt.c)]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                  [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# A ring of ptap1 with its outer edge on the given box. A ring in the lower
# half takes the ptap1 strip under the VSS rail, drawn by vss_ties, as its
# bottom side, and its side strips keep their contacts Cnt.b clear of that
# strip's contacts; any other ring draws its own bottom side.
proc yt::ptap_ring {x1 y1 x2 y2 width {own_bottom 0}} {
    upvar #0 ::yt::template::rule rule
    tap_strip ptap $x1 [expr {$y2 - $width}] $x2 $y2
    if {$own_bottom} {
        tap_strip ptap $x1 $y1 $x2 [expr {$y1 + $width}]
        tap_strip ptap $x1 $y1 [expr {$x1 + $width}] $y2
        tap_strip ptap [expr {$x2 - $width}] $y1 $x2 $y2
        return
    }
    set inset [nm $rule(Cnt.c)]
    set strip_top [expr {$y1 + [nm $::yt::template::tie_width]}]
    set contact_bottom [expr {$y1 + [nm $::yt::template::tie_width] / 2 \
                              + [nm $rule(Cnt.a)] / 2 + [nm $rule(Cnt.b)]}]
    foreach {a b} [list $x1 [expr {$x1 + $width}] [expr {$x2 - $width}] $x2] {
        rect ptap $a $strip_top $b $y2
        rect metal1 $a $strip_top $b $y2
        rect ptapc [expr {$a + $inset}] $contact_bottom [expr {$b - $inset}] \
                   [expr {$y2 - $width + $inset}]
    }
}

# ============================================================================
# Devices from Magic's generator
# ============================================================================

# Device parameters: no vias over the terminals, since the generator's Metal2
# vias break rules M2.b and M2.d on small devices; the cell draws its own.
# push moves the gate contact out by that many nanometres (device_geometry).
proc yt::device_params {type w l gate_side {push 0}} {
    set params [sg13g2::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params m 1
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params doports 1
    dict set params topc [expr {$gate_side eq "top"}]
    dict set params botc [expr {$gate_side eq "bottom"}]
    if {$push > 0} {
        set base [dict get $sg13g2::ruleset gate_to_polycont]
        dict set params gate_to_polycont [format %.3f [expr {$base + $push / 1000.0}]]
    }
    return $params
}

# Space in y between the gate contact and the nearer diffusion contact.
proc yt::gate_gap {geometry} {
    lassign [dict get $geometry G] a b c d
    set gap ""
    foreach terminal {D S} {
        lassign [dict get $geometry $terminal] e f g h
        set space [expr {max($f - $d, $b - $h)}]
        if {$gap eq "" || $space < $gap} {
            set gap $space
        }
    }
    return $gap
}

# Geometry of one device relative to its lower-left corner, in nanometres:
# bbox, the contact box of each terminal D, S and G, and the push of its gate
# contact. It is read once from a flattened copy in the scratch folder.
#
# The kit's generator leaves as little as 0.14 um between the gate contact
# and the diffusion contacts of a device under 0.30 um wide with L of 0.30 um
# or more. Their Metal1 then breaks M1.b at W = 0.16 um, a pin pad on the
# gate breaks it up to W = 0.23 um and a horizontal Via1 up to 0.28 um. Such
# a device is drawn again with its gate contact pushed out until the gap is
# the template's gate_contact_gap, the kit's own gap at short gates.
proc yt::device_geometry {type w l gate_side} {
    variable device_cache
    set key [list $type $w $l $gate_side]
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }

    # The kit's generator takes back part of a push where it has moved the
    # contact itself, so the push grows by the shortfall, a few times at most.
    set need [nm $::yt::template::gate_contact_gap]
    set push 0
    set geometry [probe_device $type $w $l $gate_side $push]
    for {set tries 0} {[gate_gap $geometry] < $need && $tries < 4} {incr tries} {
        incr push [expr {$need - [gate_gap $geometry]}]
        set geometry [probe_device $type $w $l $gate_side $push]
    }
    if {[gate_gap $geometry] < $need} {
        error "generator: the gate contact of $type W=$w L=$l keeps only\
               [gate_gap $geometry] nm from its diffusion contacts"
    }
    dict set device_cache $key $geometry
    return $geometry
}

proc yt::probe_device {type w l gate_side push} {
    variable scratch
    variable probe_count

    # Probe in a cell of its own, then return to the cell being drawn
    variable current_cell
    set probe yt_probe_[incr probe_count]
    load ${probe}_h -silent
    box 0 0 0 0
    magic::gencell sg13g2::$type ${probe}_d \
        {*}[device_params $type $w $l $gate_side $push]
    select cell ${probe}_d
    set bbox [box values]
    flatten $probe
    load $probe
    save $scratch/$probe

    set geometry [parse_terminals $scratch/$probe.mag]
    set x0 [nm [lindex $bbox 0]]
    set y0 [nm [lindex $bbox 1]]
    dict set geometry bbox [list 0 0 \
        [expr {[nm [lindex $bbox 2]] - $x0}] [expr {[nm [lindex $bbox 3]] - $y0}]]
    foreach terminal {D S G} {
        lassign [dict get $geometry $terminal] a b c d
        dict set geometry $terminal [list [expr {$a - $x0}] [expr {$b - $y0}] \
                                          [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    dict set geometry push $push
    load $current_cell
    return $geometry
}

# Contact box under each terminal label of a flattened device cell.
proc yt::parse_terminals {path} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set scale 10
    set layer ""
    set boxes [dict create]
    set labels [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {10 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {[string match *c $layer] || $layer eq "polycont"} {
                dict lappend boxes $layer [list $a $b $c $d]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line \
                       -> lab x y name]} {
            dict set labels [string range $name end end] [list $lab $x $y]
        }
    }

    set result [dict create]
    foreach terminal {D S G} {
        if {![dict exists $labels $terminal]} {
            error "generator: device terminal $terminal not found in $path"
        }
        lassign [dict get $labels $terminal] lab x y
        set found ""
        foreach candidate [dict get $boxes $lab] {
            lassign $candidate a b c d
            if {$a <= $x && $x <= $c && $b <= $y && $y <= $d} {
                set found [list [expr {$a * $scale}] [expr {$b * $scale}] \
                                [expr {$c * $scale}] [expr {$d * $scale}]]
            }
        }
        if {$found eq ""} {
            error "generator: no contact under terminal $terminal in $path"
        }
        dict set result $terminal $found
    }
    return $result
}

# Place a device with its lower-left corner at (x, y); flip mirrors it about
# its vertical axis. Returns the absolute geometry.
proc yt::device {type w l x y {gate_side top} {flip 0}} {
    variable device_count
    set geometry [device_geometry $type $w $l $gate_side]
    incr device_count
    set name yt_dev_$device_count
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name \
        {*}[device_params $type $w $l $gate_side [dict get $geometry push]]
    select cell $name
    set placed [box values]
    if {[nm [lindex $placed 0]] != $x || [nm [lindex $placed 1]] != $y} {
        error "generator: device $name placed at $placed, not at $x $y nm"
    }
    if {$flip} {
        select cell $name
        sideways
    }
    select clear

    set width [lindex [dict get $geometry bbox] 2]
    set result [dict create]
    dict set result bbox [list $x $y [expr {$x + $width}] \
                               [expr {$y + [lindex [dict get $geometry bbox] 3]}]]
    foreach terminal {D S G} {
        lassign [dict get $geometry $terminal] a b c d
        if {$flip} {
            set a2 [expr {$width - $c}]
            set c [expr {$width - $a}]
            set a $a2
        }
        dict set result $terminal [list [expr {$x + $a}] [expr {$y + $b}] \
                                        [expr {$x + $c}] [expr {$y + $d}]]
    }
    return $result
}

# ============================================================================
# Devices of fingers in series
# ============================================================================

# Geometry of count fingers in series, as device_geometry gives it for one
# device with the drain on the left: the drain of the first finger, the
# source of the last and the gate contacts joined across all of them.
proc yt::series_geometry {type w l count gate_side} {
    set geometry [device_geometry $type $w $l $gate_side]
    if {$count == 1} {
        return $geometry
    }
    lassign [dict get $geometry bbox] x1 y1 x2 y2
    set step [expr {$x2 + [nm $::yt::template::finger_gap]}]
    set shift [expr {($count - 1) * $step}]
    lassign [dict get $geometry S] a b c d
    lassign [dict get $geometry G] e f g h
    return [dict create \
        bbox [list 0 0 [expr {$shift + $x2}] $y2] \
        D    [dict get $geometry D] \
        S    [list [expr {$a + $shift}] $b [expr {$c + $shift}] $d] \
        G    [list $e $f [expr {$g + $shift}] $h] \
        push [dict get $geometry push]]
}

# Place count fingers of W by L in a row with the lower-left corner at
# (x, y), as one device from the drain of one end to the source of the
# other; flip puts the drain on the right, as for a single device. One
# finger is a plain device. Returns the absolute geometry as device does,
# with G the Metal1 strip that joins the gates.
#
# Facing columns of neighbouring fingers are bridged on Metal1, and the gates
# are joined by a Metal1 strip as tall as their contacts, which keeps the
# gate contacts' gap to the diffusion contacts (gate_contact_gap).
proc yt::series_device {type w l count x y {gate_side top} {flip 0}} {
    if {$count == 1} {
        return [device $type $w $l $x $y $gate_side $flip]
    }

    # Fingers, Act.b apart
    set fingers [list]
    for {set index 0} {$index < $count} {incr index} {
        set finger [device $type $w $l $x $y $gate_side $flip]
        lappend fingers $finger
        set x [expr {[lindex [dict get $finger bbox] 2] + [nm $::yt::template::finger_gap]}]
    }

    # Inner nodes on facing columns
    foreach left [lrange $fingers 0 end-1] right [lrange $fingers 1 end] {
        if {$flip} {
            bridge [dict get $left D] [dict get $right S]
        } else {
            bridge [dict get $left S] [dict get $right D]
        }
    }

    # Gate strip
    set first [lindex $fingers 0]
    set last  [lindex $fingers end]
    lassign [dict get $first G] a b c d
    set x2 [lindex [dict get $last G] 2]
    rect metal1 [expr {$a - 50}] $b [expr {$x2 + 50}] $d

    # Terminals of the whole device
    set result [dict create]
    dict set result bbox [list {*}[lrange [dict get $first bbox] 0 1] \
                               {*}[lrange [dict get $last bbox] 2 3]]
    if {$flip} {
        dict set result D [dict get $last D]
        dict set result S [dict get $first S]
    } else {
        dict set result D [dict get $first D]
        dict set result S [dict get $last S]
    }
    dict set result G [list $a $b $x2 $d]
    return $result
}

# ============================================================================
# Cell frame: rails, bias tracks, ties and outline
# ============================================================================

proc yt::frame {width} {
    set half   [expr {[nm $::yt::template::rail_width] / 2}]
    set height [nm $::yt::template::height]
    foreach line [::yt::template::vss_lines] {
        set y [nm $line]
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    set y [nm [::yt::template::vdd_line]]
    rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]

    # Bias tracks
    set half_bias [expr {[nm $::yt::template::bias_width] / 2}]
    foreach index [list $::yt::template::vbn_track $::yt::template::vbp_track] {
        set y [nm [::yt::template::track_y $index]]
        rect metal2 0 [expr {$y - $half_bias}] $width [expr {$y + $half_bias}]
    }
}

# ptap1 strips centred under both VSS rails and running to the side edges,
# with one contact in the middle of each routing pitch, where the kit's cells
# put theirs. Strips of cells in the rows above and below then coincide with
# this one, contact for contact.
proc yt::vss_ties {width} {
    upvar #0 ::yt::template::rule rule
    set half [expr {[nm $::yt::template::tie_width] / 2}]
    set pitch [nm $::yt::template::pitch_x]
    set cut [expr {[nm $rule(Cnt.a)] / 2}]
    foreach line [::yt::template::vss_lines] {
        set y [nm $line]
        rect ptap 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        for {set x [expr {$pitch / 2}]} {$x < $width} {incr x $pitch} {
            rect ptapc [expr {$x - $cut}] [expr {$y - $cut}] \
                       [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

proc yt::track_center {name} {
    set index [set ::yt::template::${name}_track]
    return [nm [::yt::template::track_y $index]]
}

# ============================================================================
# Labels and ports
# ============================================================================

# A port label on a box of the given layer. use is signal, power or ground.
proc yt::pin {name layer x1 y1 x2 y2 index use class} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port use $use
    port class $class
}

# A label that names a net on a box of the given layer, and is no port.
# Flattening drops every label, so the layout writer draws it afterwards.
proc yt::net_label {name layer x1 y1 x2 y2} {
    lappend ::yt::views::net_labels [list $name $layer $x1 $y1 $x2 $y2]
}

# ============================================================================
# STSCL parts: load islands, drain jumpers and pads
# ============================================================================

# Metal1 pad over a gate or diffusion contact box.
proc yt::contact_pad {box} {
    lassign $box a b c d
    return [list [expr {$a - 50}] $b [expr {$c + 50}] $d]
}

# A pin pad of at least M1.d area on a gate contact, widened sideways only
# so that it keeps the generator's spacing to the columns above.
proc yt::pin_pad {box} {
    lassign $box a b c d
    lassign [center $box] x y
    set pad [list [expr {$x - 300}] $b [expr {$x + 300}] $d]
    rect metal1 {*}$pad
    return $pad
}

# Heights of a lower row: the tail's gate contact centred on the VBN track
# and the pairs' gate contacts one track above it, where a router reaches
# them on Via1 clear of VBN. Returns the tail's and the pairs' y.
proc yt::row_heights {tail_geo pair_geo} {
    set vbn_y [track_center vbn]
    lassign [center [dict get $tail_geo G]] x tail_gate
    lassign [center [dict get $pair_geo G]] x pair_gate
    set gate_y [expr {$vbn_y + [nm $::yt::template::track]}]
    return [list [expr {$vbn_y - $tail_gate}] [expr {$gate_y - $pair_gate}]]
}

# Metal1 from the top of a contact column up to the given height.
proc yt::riser {box top} {
    lassign $box a b c d
    rect metal1 [expr {$a - 50}] $b [expr {$c + 50}] $top
}

# Metal1 between two facing contact columns of neighbouring devices. Where
# the columns overlap by less than M1.a, the bridge reaches above the lower
# one, whose gate contact lies below it, and that column rises to the
# bridge's top. Returns the bridge's box.
proc yt::bridge {left right} {
    upvar #0 ::yt::template::rule rule
    lassign $left a b c d
    lassign $right e f g h
    set y1 [expr {max($b, $f)}]
    set y2 [expr {max(min($d, $h), $y1 + [nm $rule(M1.a)])}]
    rect metal1 [expr {$a - 50}] $y1 [expr {$g + 50}] $y2
    foreach column [list $left $right] {
        lassign $column p q r t
        if {$t < $y2} {
            rect metal1 [expr {$p - 50}] $q [expr {$r + 50}] $y2
        }
    }
    return [list [expr {$a - 50}] $y1 [expr {$g + 50}] $y2]
}

# A bridge with a Via1 midway between its columns, no lower than floor. The
# bridge reaches up to the via's Metal1, so that no notch opens beside it.
# Returns the via centre and the top of the Metal1.
proc yt::bridge_via {left right floor} {
    lassign [bridge $left $right] x1 y1 x2 y2
    set x [expr {([lindex $left 2] + [lindex $right 0]) / 2}]
    set y [expr {max(($y1 + $y2) / 2, $floor)}]
    set top [expr {max($y2, $y + 150)}]
    rect metal1 $x1 $y1 $x2 $top
    via1 $x $y v
    return [list $x $y $top]
}

# Lowest centre of a Via1 on a drain or source: its Metal2 keeps M2.b from
# a horizontal Via1's Metal2 (0.20 um tall) centred on the gate line at
# gate_y, and its cut then keeps V1.b from that via's cut.
proc yt::via_floor {gate_y} {
    upvar #0 ::yt::template::rule rule
    return [expr {$gate_y + 100 + [nm $rule(M2.b)] + 145}]
}

# Via1 on a diffusion contact column, no lower than floor and never below
# the column. Its Metal1 pad covers the column and the via, and is tall
# enough for M1.d at the column's width. Returns the via centre and the
# pad's top.
proc yt::column_via {column floor} {
    upvar #0 ::yt::template::rule rule
    lassign $column a b c d
    lassign [center $column] x y
    set y [expr {max($y, $floor, $b + 150)}]
    set width [expr {$c - $a + 100}]
    set least [snap_up [expr {int(ceil($rule(M1.d) * 1e6 / $width))}] 5]
    set top [expr {max($d, $y + 150, $b + $least)}]
    rect metal1 [expr {$a - 50}] $b [expr {$c + 50}] $top
    via1 $x $y v
    return [list $x $y $top]
}

proc yt::center {box} {
    lassign $box a b c d
    return [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
}

# Local layout of a load island with the drain on the left. The drain is
# reached through a Via1 moved one pitch outward from its contact, and the
# ntap1 sits above that via; both stay clear of the gate's path up to VBP.
proc yt::island_layout {w l} {
    upvar #0 ::yt::template::rule rule
    set geo [device_geometry sg13_lv_pmos $w $l top]
    set tie [nm $::yt::template::tie_width]
    set enclose [nm $rule(NW.e)]

    set via_x [expr {$enclose + $tie / 2}]
    lassign [center [dict get $geo D]] drain_x drain_y
    set device_x [expr {$via_x + [nm $::yt::template::drain_offset] - $drain_x}]
    if {$device_x < 0} {
        error "generator: load island layout needs [expr {-$device_x}] nm more"
    }
    set width [expr {$device_x + [lindex [dict get $geo bbox] 2]}]
    return [dict create geo $geo via_x $via_x device_x $device_x width $width]
}

proc yt::island_width {w l} {
    return [dict get [island_layout $w $l] width]
}

# Mirror a local x of an island about its centre when flipped.
proc yt::island_x {x width local flip} {
    if {$flip} {
        return [expr {$x + $width - $local}]
    }
    return [expr {$x + $local}]
}

# Draw a load island with its left edge at x; flip puts the drain on the
# right. The load's source goes to the VDD rail, its gate to VBP and its well
# through the ntap1 to its drain. Returns the drain via centre and the well.
proc yt::load_island {w l x flip} {
    upvar #0 ::yt::template::rule rule
    set layout [island_layout $w $l]
    set geo [dict get $layout geo]
    set width [dict get $layout width]
    set tie [nm $::yt::template::tie_width]
    set tie_height [nm $::yt::template::island_tie_height]
    set m1space [nm $rule(M1.b)]

    # Device just clear of the VDD rail
    set vdd_y [nm [::yt::template::vdd_line]]
    set rail_top [expr {$vdd_y + [nm $::yt::template::rail_width] / 2}]
    lassign [dict get $geo D] dx1 dy1 dx2 dy2
    set device_y [expr {$rail_top + $m1space + 70 - $dy1}]

    set local_x [dict get $layout device_x]
    set device_width [lindex [dict get $geo bbox] 2]
    if {$flip} {
        set device_x [expr {$x + $width - $local_x - $device_width}]
    } else {
        set device_x [expr {$x + $local_x}]
    }
    set load [device sg13_lv_pmos $w $l $device_x $device_y top $flip]

    # Drain via one pitch outward, bridged to the drain contact on Metal1
    lassign [center [dict get $load D]] drain_x drain_y
    set via_x [island_x $x $width [dict get $layout via_x] $flip]
    via1 $via_x $drain_y v
    # The bridge covers the whole drain column, so that a tall load leaves no
    # M1.b notch between the column and the tie's Metal1 beside it.
    lassign [dict get $load D] a b c d
    rect metal1 [expr {min($via_x - 150, $a - 50)}] [expr {min($drain_y - 105, $b)}] \
                [expr {max($via_x + 150, $c + 50)}] [expr {max($drain_y + 105, $d)}]

    # ntap1 above the drain via, joined to it on Metal1
    set ny1 [expr {$d + [nm $rule(Act.b)] + 200}]
    set ny2 [expr {$ny1 + $tie_height}]
    set nx1 [expr {$via_x - $tie / 2}]
    set nx2 [expr {$via_x + $tie / 2}]
    tap_strip ntap $nx1 $ny1 $nx2 $ny2
    rect metal1 $nx1 [expr {$drain_y - 105}] $nx2 $ny1

    # NWell island over the device and the tie
    lassign [dict get $load bbox] bx1 by1 bx2 by2
    set enclose [nm $rule(NW.e)]
    set well_x1 [expr {min($bx1, $nx1 - $enclose)}]
    set well_x2 [expr {max($bx2, $nx2 + $enclose)}]
    set well_y2 [expr {max($by2, $ny2 + $enclose)}]
    rect nwell $well_x1 $by1 $well_x2 $well_y2

    # Source to the VDD rail
    lassign [dict get $load S] a b c d
    rect metal1 [expr {$a - 50}] [expr {$rail_top - 10}] [expr {$c + 50}] $d

    # Gate up to the VBP track
    set vbp_y [track_center vbp]
    lassign [dict get $load G] a b c d
    set gate_x [expr {($a + $c) / 2}]
    rect metal1 [expr {$a - 50}] $b [expr {$c + 50}] $vbp_y
    via1 $gate_x $vbp_y v

    return [dict create drain_via [list $via_x $drain_y] \
                well [list $well_x1 $by1 $well_x2 $well_y2]]
}

# Metal2 from the Via1 on a pair drain up to a load drain via.
# A jog shorter than a track and a space would leave an M2.b notch in the
# corner, so such a jumper is drawn as one wide strip instead.
proc yt::jumper {via target} {
    upvar #0 ::yt::template::rule rule
    lassign $via x1 y1
    lassign $target x2 y2
    set short [expr {[nm $rule(M2.a)] + [nm $rule(M2.b)]}]
    if {abs($x1 - $x2) < $short} {
        rect metal2 [expr {min($x1, $x2) - 100}] $y1 \
                    [expr {max($x1, $x2) + 100}] [expr {$y2 + 100}]
        return
    }
    rect metal2 [expr {$x1 - 100}] $y1 [expr {$x1 + 100}] [expr {$y2 + 100}]
    rect metal2 [expr {min($x1, $x2) - 100}] [expr {$y2 - 100}] \
                [expr {max($x1, $x2) + 100}] [expr {$y2 + 100}]
}

# The lower guard ring keeps M1.e under the VDD rail. devices pairs each
# parameter with a device; the parameter named is that of the tallest
# device, and of the first listed where two stand equally tall.
proc yt::check_lower_ring {devices ring_top} {
    upvar #0 ::yt::template::rule rule
    set rail_bottom [expr {[nm [::yt::template::vdd_line]] - [nm $::yt::template::rail_width] / 2}]
    set tallest ""
    set top ""
    foreach {parameter device} $devices {
        set y [lindex [dict get $device bbox] 3]
        if {$top eq "" || $y > $top} {
            set top $y
            set tallest $parameter
        }
    }
    fit_check $tallest [expr {$ring_top + [nm $rule(M1.e)]}] $rail_bottom
}

# A load island keeps the template's distance from the upper edge.
proc yt::check_island {load} {
    set well_top [nm [expr {$::yt::template::height - $::yt::template::nwell_edge}]]
    fit_check load_w [lindex [dict get $load well] 3] $well_top
}

# Stop when a drawn part reaches beyond its room in the template.
proc yt::fit_check {parameter top limit} {
    if {$top > $limit} {
        error "parameter $parameter: the drawing reaches [expr {$top / 1000.0}] um,\
               beyond the template's [expr {$limit / 1000.0}] um"
    }
}
