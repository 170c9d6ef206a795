# ============================================================================
# bias_sim.test  Bias bench figures against second simulations at ss_10n
# ============================================================================
#
# The bench runs once on the schematic cells. Its VBN margin, which the
# bench takes from the loop broken at the gate of MN1, is compared with the
# closed-loop response of the IREF node to VREF, its VBP margin, which the
# bench takes from the loop broken at the replica loads' gates, with the
# split of a test current at VBP that counts the VBP capacitor MCP with the
# row, and its largest tail error with the current through that cell's tail
# device.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches bias.tcl]

set corner ss_10n
set bench  [deck_body [file join $project benches bias.sp]]
set folder [run_schematic bias_$corner $bench $corner]
set bench_figures [yt::bias::post $folder]

# ============================================================================
# Modified copies of the cells
# ============================================================================

# yt_bias with the gate of the VBP capacitor MCP on port CAPG.
proc capped_bias {} {
    set text [schematic_cells yt_bias]
    set text [string map {
        ".SUBCKT yt_bias IREF VREF VBN VBP VDD VSS" ".SUBCKT yt_bias_capped IREF VREF VBN VBP VDD VSS CAPG"
        ".ENDS yt_bias" ".ENDS yt_bias_capped"} $text]
    if {![regsub -line {^(XMCP\s+VDD\s+)VBP(\s)} $text {\1CAPG\2} text]} {
        error "bias_sim: the VBP capacitor MCP of cdl/yt_bias.cdl has moved"
    }
    return $text
}

# A cell with its tail's source on an extra last port TS.
proc metered {cell} {
    set text [schematic_cells $cell]
    set text [regsub -line "^(\\.SUBCKT $cell .*)$" $text "\\1 TS"]
    set text [string map [list ".SUBCKT $cell " ".SUBCKT ${cell}_metered " \
                              ".ENDS $cell" ".ENDS ${cell}_metered"] $text]
    if {![regsub -line {^(XMT\s+CS\s+VBN\s+)VSS(\s+VSS)} $text {\1TS\2} text]} {
        error "bias_sim: no tail device MT in cdl/$cell.cdl"
    }
    return $text
}

# The bench's netlist, its .control block replaced.
proc bench_netlist {control} {
    global bench
    set start [string first ".control" $bench]
    set end   [string first ".endc" $bench]
    return "[string range $bench 0 [expr {$start - 1}]]$control\n[string range $bench [expr {$end + 5}] end]"
}

# ============================================================================
# Phase margins against second simulations
# ============================================================================

# The VBN loop from the closed-loop response H of the IREF node to a test
# voltage on VREF, T = H / (1 - H). At ss_10n VREF reaches the IREF node
# through MN2 alone closely enough for the formula; at ff_10n it does not.
set netlist [bench_netlist {
.control
set noaskquit
op
alter @vrac[acmag] = 1
ac dec 20 1e-2 1e8
wrdata closed_vbn.txt v(iref)
.endc
}]
set closed_folder [run_schematic closed_$corner $netlist $corner]
set closed [yt::post::loop_from_closed [yt::post::table [file join $closed_folder closed_vbn.txt] 3]]
if {[lindex $closed 0 1] <= 1.0} {
    error "bias_sim: the closed-loop VBN loop gain is [lindex $closed 0 1] at its first point"
}
lassign [yt::post::phase_margin $closed] direct(vbn) direct_crossing(vbn)

# The VBP loop from the bench's test current into VBP, split between the
# cell's pin and the row with MCP fed through an ammeter of its own and
# counted with the row, T = -i_pin / (i_row + i_mcp).
set netlist [bench_netlist {
.control
set noaskquit
op
alter @iinj[acmag] = 1e-9
ac dec 20 1e-2 1e8
wrdata capped_vbp.txt i(vpin) i(vrow) i(vmcp)
.endc
}]
set count [regsub -line {^XBIAS(\s.*\s)yt_bias\s*$} $netlist \
               "XBIAS\\1capg yt_bias_capped\nVMCP vbp capg 0" netlist]
if {$count != 1} {
    error "bias_sim: no XBIAS line in benches/bias.sp"
}
set capped [run_schematic capped_$corner "[capped_bias]\n$netlist" $corner]
set split [list]
foreach row [yt::post::table [file join $capped capped_vbp.txt] 9] {
    lassign $row frequency pr pi - rr ri - mr mi
    lappend split [list $frequency $pr $pi [expr {$rr + $mr}] [expr {$ri + $mi}]]
}
set direct(vbp) [lindex [yt::post::phase_margin [yt::post::loop_from_split $split]] 0]

foreach loop {vbp vbn} {
    puts [format "bias_sim: %s margin %.1f deg from the bench, %.1f deg from the second simulation" \
              $loop [dict get $bench_figures phase_margin_${loop}_deg] $direct($loop)]
}
puts [format "bias_sim: vbn crossing %.0f Hz from the bench, %.0f Hz from the closed loop" \
          [dict get $bench_figures crossing_vbn_hz] $direct_crossing(vbn)]

test margin-vbp-split {the VBP margin within 3 degrees of the split that counts MCP with the row} -body {
    expr {abs([dict get $bench_figures phase_margin_vbp_deg] - $direct(vbp)) <= 3.0}
} -result 1

test margin-vbn-closed {the VBN margin within 3 degrees of the closed loop, its crossing within 10 %} -body {
    list [expr {abs([dict get $bench_figures phase_margin_vbn_deg] - $direct(vbn)) <= 3.0}] \
         [expr {abs([dict get $bench_figures crossing_vbn_hz] / $direct_crossing(vbn) - 1) <= 0.1}]
} -result {1 1}

# ============================================================================
# Tail error against the tail device's own current
# ============================================================================

# The bench's worst cell, found from its run.log.
set log [read_bytes [file join $folder run.log]]
set iref [yt::post::single $log bias_iref_a]
set errors [dict create]
foreach fields [yt::post::tagged $log bias_tail 2] {
    lassign $fields cell current
    dict set errors $cell [expr {abs($current / $iref - 1) * 100}]
}
lassign [yt::post::greatest $errors] worst

# That cell's instance with its tail's source through an ammeter.
set cell [expr {[string index $worst 0] eq "b" ? "yt_buf_x1" : "yt_maj3_x1"}]
set netlist [bench_netlist {
.control
set noaskquit
op
let tail = i(vtail)
echo "tail_a $&tail"
.endc
}]
set count [regsub -line "^(X[string toupper $worst]\\s.*\\s)$cell\\s*\$" $netlist \
               "\\1ts ${cell}_metered\nVTAIL ts 0 0" netlist]
if {$count != 1} {
    error "bias_sim: no instance of $worst in benches/bias.sp"
}
set metered_folder [run_schematic tail_$corner "[metered $cell]\n$netlist" $corner]

set tail [yt::post::single [read_bytes [file join $metered_folder run.log]] tail_a]
set second [expr {($tail / $iref - 1) * 100}]
puts [format "bias_sim: tail error of %s %.2f %% from the bench, %.2f %% from its tail device" \
          $worst [dict get $bench_figures tail_error_pct] $second]

test tail-second {the largest tail error is the tail device's own, within 0.2 points} -body {
    list [expr {abs([dict get $bench_figures tail_error_pct] - abs($second)) <= 0.2}] \
         [expr {abs($second) > 1.0}]
} -result {1 1}

cleanupTests
