# ============================================================================
# template.tcl  Cell template numbers of the yt STSCL library
# ============================================================================
#
# Every number of the template is stated here once, in micrometres. The
# datasheet page "yt cell template" gives the rule or reason behind each.

namespace eval yt::template {

    # ------------------------------------------------------------------------
    # Grid and outline
    # ------------------------------------------------------------------------
    variable grid          0.005   ;# manufacturing grid
    variable device_step   0.01    ;# device W and L, drawn symmetric on the grid
    variable site_height   3.78    ;# one sg13g2 CoreSite row
    variable height        7.56    ;# two CoreSite rows
    variable pitch_x       0.48    ;# vertical routing pitch, Metal2
    variable track         0.42    ;# horizontal routing pitch, Metal1
    variable timestamp     1       ;# fixed .mag timestamp for equal rebuilds

    # ------------------------------------------------------------------------
    # Rails and bias tracks
    # ------------------------------------------------------------------------
    # VSS lies on both horizontal edges and VDD at mid-height, so that a cell
    # spans one rising and one flipped CoreSite row of the kit.
    variable rail_width    0.44    ;# Metal1, centred on its line
    variable bias_width    0.20    ;# Metal2
    variable vbn_track     2       ;# VBN centre at 2 x 0.42 = 0.84
    variable vbp_track     16      ;# VBP centre at 16 x 0.42 = 6.72

    # ------------------------------------------------------------------------
    # Wells, diffusion and ties
    # ------------------------------------------------------------------------
    variable nwell_edge    0.90    ;# every NWell from every cell edge
    variable island_space  1.80    ;# NW.b1, NWell of different nets
    variable active_edge   0.185   ;# half of pSD.b plus Magic's 0.03 pSD growth
    variable tie_width     0.30    ;# ptap1 strip centred under each VSS rail
    variable island_tie_height 0.45 ;# ntap1 in a load island, over Act.d
    variable device_gap    0.30    ;# device outline to device or ring, over Act.b
    variable finger_gap    0.21    ;# series fingers of one device, Act.b
    variable drain_offset  0.30    ;# load drain via, outward from its contact
    variable gate_contact_gap 0.21 ;# gate contact to diffusion contact, in y
    variable max_levels    3       ;# nMOS levels over the tail (yt_maj3_x1)
    variable min_copy_space 5.0    ;# specification floor of the copy spacing
    variable kit_nwell_overhang 0.24 ;# sg13g2 cells' NWell past their side edge

    # ------------------------------------------------------------------------
    # Kit rules the generator draws to (SG13G2 layout rules)
    # ------------------------------------------------------------------------
    variable rule
    array set rule {
        Act.a    0.15
        Act.b    0.21
        Cnt.a    0.16
        Cnt.b    0.18
        Cnt.c    0.07
        Cnt.f    0.11
        Gat.a    0.13
        M1.a     0.16
        M1.b     0.18
        M1.c1    0.05
        M1.d     0.09
        M1.e     0.22
        M2.a     0.20
        M2.b     0.21
        M2.d     0.144
        V1.a     0.19
        V1.c     0.01
        V1.c1    0.05
        pSD.b    0.31
        NW.a     0.62
        NW.b1    1.80
        NW.c     0.31
        NW.d     0.31
        NW.e     0.24
        NW.f     0.24
        W.min    0.15
        L.min    0.13
    }
}

# ============================================================================
# Derived positions
# ============================================================================

proc yt::template::track_y {index} {
    variable track
    return [expr {$index * $track}]
}

proc yt::template::vss_lines {} {
    variable height
    return [list 0.0 $height]
}

proc yt::template::vdd_line {} {
    variable height
    return [expr {$height / 2.0}]
}
