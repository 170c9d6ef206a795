# ============================================================================
# views.tcl  Layout, LEF and Verilog writers for yt cells
# ============================================================================

namespace eval yt::views {
    variable generator "gen/yt.tcl"
    variable blocked
    array set blocked {}
    variable net_labels {}
}

# ============================================================================
# Ports common to every cell
# ============================================================================

# Rails and bias tracks as ports, numbered after the cell's own pins.
proc yt::views::frame_pins {width first} {
    set half [expr {[::yt::nm $::yt::template::rail_width] / 2}]
    set half_bias [expr {[::yt::nm $::yt::template::bias_width] / 2}]
    set index $first
    foreach name {vbn vbp} {
        set y [::yt::track_center $name]
        ::yt::pin [string toupper $name] metal2 0 [expr {$y - $half_bias}] \
            $width [expr {$y + $half_bias}] $index analog inout
        incr index
    }
    set y [::yt::nm [::yt::template::vdd_line]]
    ::yt::pin VDD metal1 0 [expr {$y - $half}] $width [expr {$y + $half}] \
        $index power inout
    incr index
    foreach line [::yt::template::vss_lines] {
        set y [::yt::nm $line]
        ::yt::pin VSS metal1 0 [expr {$y - $half}] $width [expr {$y + $half}] \
            $index ground inout
    }
}

# ============================================================================
# Layout and LEF
# ============================================================================

proc yt::views::write_layout {cell width pins dir} {
    set index 1
    foreach pin $pins {
        lassign $pin name box class
        ::yt::pin $name metal1 {*}$box $index signal $class
        incr index
    }
    frame_pins $width $index

    # Inner nets named for the island record
    variable net_labels
    foreach entry $net_labels {
        lassign $entry name layer x1 y1 x2 y2
        box [::yt::um $x1] [::yt::um $y1] [::yt::um $x2] [::yt::um $y2]
        label $name FreeSans 0.1um 0 0 0 c $layer
    }
    set net_labels {}

    set height [::yt::nm $::yt::template::height]
    property FIXED_BBOX "0 0 [expr {$width / 1000.0}] [expr {$height / 1000.0}]"
    property LEFclass BLOCK
    property LEFsymmetry Y
    property generator "$::yt::views::generator, do not edit"
    cellname timestamp $cell $::yt::template::timestamp
    # Magic names a saved cell after the path it is given, so the layout and
    # the LEF are written from inside their folders.
    set here [pwd]
    file mkdir $dir/mag
    cd $dir/mag
    save $cell
    file mkdir $dir/lef
    cd $dir/lef
    lef write $cell
    add_header $dir/lef/$cell.lef "#"
    variable blocked
    if {[info exists blocked($cell)]} {
        add_obstruction $dir/lef/$cell.lef $cell {*}$blocked($cell)
    }
    cd $here
}

# A rectangle of obstruction on one layer, in nanometres, added to the OBS
# of a written LEF, or as an OBS of its own where the LEF has none.
proc yt::views::add_obstruction {path cell layer x1 y1 x2 y2} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rect [format "      LAYER %s ;\n        RECT %.3f %.3f %.3f %.3f ;\n" $layer \
                  [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] \
                  [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]]
    set obs [string first "\n  OBS\n" $text]
    if {$obs >= 0} {
        set at [expr {$obs + [string length "\n  OBS\n"]}]
        set text "[string range $text 0 [expr {$at - 1}]]$rect[string range $text $at end]"
    } else {
        set end [string first "\nEND $cell\n" $text]
        if {$end < 0} {
            error "views: no END $cell in [file tail $path]"
        }
        set text "[string range $text 0 $end]  OBS\n$rect  END\n[string range $text [expr {$end + 1}] end]"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc yt::views::add_header {path comment} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel \
        "$comment [file tail $path]  written by $::yt::views::generator, do not edit\n$text"
    close $channel
}

# ============================================================================
# Verilog
# ============================================================================

proc yt::views::write_verilog {cell pins dir} {
    file mkdir $dir/verilog
    set signals [list]
    set inputs [list]
    set outputs [list]
    foreach pin $pins {
        lassign $pin name box class
        lappend signals $name
        if {$class eq "input"} {lappend inputs $name} else {lappend outputs $name}
    }
    set supplies {VBN VBP VDD VSS}

    set lines [list]
    lappend lines "// [file tail $cell].v  written by $::yt::views::generator, do not edit"
    lappend lines "`timescale 1ns/1ps"
    lappend lines "`celldefine"
    set ports [join $signals ", "]
    if {$ports ne ""} {
        lappend lines "module $cell ("
        lappend lines "`ifdef USE_POWER_PINS"
        lappend lines "    [join $supplies {, }],"
        lappend lines "`endif"
        lappend lines "    $ports"
        lappend lines ");"
    } else {
        lappend lines "module $cell ("
        lappend lines "`ifdef USE_POWER_PINS"
        lappend lines "    [join $supplies {, }]"
        lappend lines "`endif"
        lappend lines ");"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    lappend lines "    inout [join $supplies {, }];"
    lappend lines "`endif"
    if {[llength $inputs]} {lappend lines "    input  [join $inputs {, }];"}
    if {[llength $outputs]} {lappend lines "    output [join $outputs {, }];"}
    foreach line [function $cell] {
        lappend lines "    $line"
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"

    set channel [open $dir/verilog/$cell.v w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Functional model of each cell.
proc yt::views::function {cell} {
    switch -- $cell {
        yt_buf_x1 {return {"assign Y   = A;" "assign Y_N = !A;"}}
        yt_maj3_x1 {return {"assign Y   = (A & B) | (A & C) | (B & C);" "assign Y_N = !Y;"}}
        default   {return {}}
    }
}
