# ============================================================================
# bias_sim.test  Bias bench figures against second simulations at ss_10n
# ============================================================================
#
# The bench runs once on the schematic cells. Its phase margins are compared
# with a loop broken at the gate that closes it, and its largest tail error
# with the current through that cell's tail device.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches bias.tcl]

set corner ss_10n
set bench  [deck_body [file join $project benches bias.sp]]
set folder [run_schematic bias_$corner $bench $corner]
set bench_figures [yt::bias::figures $folder]

# ============================================================================
# Modified copies of the cells
# ============================================================================

# yt_bias with the replica load's gate on port BRKP and the gate of the tail
# regulator's input device MN1 on port BRKN.
proc broken_bias {} {
    set text [schematic_cells yt_bias]
    set text [string map {
        ".SUBCKT yt_bias IREF VREF VBN VBP VDD VSS" ".SUBCKT yt_bias_broken IREF VREF VBN VBP VDD VSS BRKP BRKN"
        ".ENDS yt_bias" ".ENDS yt_bias_broken"} $text]
    set count 0
    incr count [regsub -line {^(XML2\s+R2\s+)VBP(\s)} $text {\1BRKP\2} text]
    incr count [regsub -line {^(XMN1\s+P1\s+)IREF(\s)} $text {\1BRKN\2} text]
    if {$count != 2} {
        error "bias_sim: the replica load or the regulator input of cdl/yt_bias.cdl has moved"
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
# Phase margins against the broken loops
# ============================================================================

# Each loop is broken at a gate; the gate keeps its DC through a huge
# inductor from the node it came from and takes the test voltage through a
# huge capacitor. T = -v(return) / v(gate).
set netlist [bench_netlist {
.control
set noaskquit
op
alter @vtp[acmag] = 1
ac dec 20 1e-2 1e8
let loop = -v(vbp) / v(brkp)
wrdata broken_vbp.txt loop
alter @vtp[acmag] = 0
alter @vtn[acmag] = 1
ac dec 20 1e-2 1e8
let loop = -v(iref) / v(brkn)
wrdata broken_vbn.txt loop
.endc
}]
set count [regsub -line {^XBIAS(\s.*\s)yt_bias\s*$} $netlist \
               "XBIAS\\1brkp brkn yt_bias_broken\nLBP brkp vbp 1e15\nCBP brkp testp 1e6\nVTP testp 0 dc 0 ac 0\nLBN brkn iref 1e15\nCBN brkn testn 1e6\nVTN testn 0 dc 0 ac 0" \
               netlist]
if {$count != 1} {
    error "bias_sim: no XBIAS line in benches/bias.sp"
}
set broken [run_schematic broken_$corner "[broken_bias]\n$netlist" $corner]

# The margin at the loop's last crossing of 1. Broken at the replica load's
# gate, the VBP loop keeps a second path through the row and VBN, which
# nearly cancels the first near 2.5 kHz at ss_10n and dips the broken
# loop's gain under 1 there; the bench's own loop gain and the VBP node's
# closed-loop response show no such dip, so the comparison is made at the
# crossing where the loop runs out of gain.
proc broken_margin {folder name} {
    return [lindex [yt::post::crossings [yt::post::table [file join $folder $name] 3]] end 0]
}

foreach loop {vbp vbn} {
    set direct($loop) [broken_margin $broken broken_$loop.txt]
    puts [format "bias_sim: %s margin %.1f deg from the bench, %.1f deg from the broken loop" \
              $loop [dict get $bench_figures phase_margin_${loop}_deg] $direct($loop)]
}

test margin-vbp-broken {the VBP margin within 3 degrees of the broken loop} -body {
    expr {abs([dict get $bench_figures phase_margin_vbp_deg] - $direct(vbp)) <= 3.0}
} -result 1

test margin-vbn-broken {the VBN margin within 3 degrees of the broken loop} -body {
    expr {abs([dict get $bench_figures phase_margin_vbn_deg] - $direct(vbn)) <= 3.0}
} -result 1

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
