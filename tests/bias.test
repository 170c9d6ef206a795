# ============================================================================
# bias.test  Bias and swing bench scripts, and their second simulations
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches bias.tcl]
source [file join $project benches swing.tcl]

set bias_case  [file join $cases bias_tt_10n]
set swing_case [file join $cases swing_tt_100p]

# A copy of a case folder with one file replaced or removed; returns its path.
proc case_with {case name {text ""} {remove 0}} {
    set folder [file join [temporary_folder] [file tail $case]_[incr ::copies]]
    file delete -force $folder
    file copy $case $folder
    if {$remove} {
        file delete [file join $folder $name]
    } else {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# A case's run.log with each line that matches a pattern replaced.
proc log_with {case pattern replacement} {
    set text [read_bytes [file join $case run.log]]
    return [regsub -all -line $pattern $text $replacement]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ============================================================================
# Readers
# ============================================================================

test number-strict {nan, inf, hexadecimal and words are no numbers} -body {
    list [yt::post::is_number 1e-3] [yt::post::is_number -.5] [yt::post::is_number nan] \
         [yt::post::is_number inf] [yt::post::is_number 0x10] [yt::post::is_number 1.2.3]
} -result {1 1 0 0 0 0}

test single-twice {a figure printed twice stops the script} -body {
    yt::post::single "bias_vbn_v 0.1\nbias_vbn_v 0.2\n" bias_vbn_v
} -returnCodes error -match glob -result {*printed 2 times*}

test single-missing {a figure never printed stops the script} -body {
    yt::post::single "bias_vbp_v 0.1\n" bias_vbn_v
} -returnCodes error -match glob -result {*printed 0 times*}

test single-garbled {a figure that is no number stops the script} -body {
    yt::post::single "bias_vbn_v nan\n" bias_vbn_v
} -returnCodes error -match glob -result {*not a number*}

test tagged-short {a tagged line with a field missing stops the script} -body {
    yt::post::tagged "bias_tail b0\n" bias_tail 2
} -returnCodes error -match glob -result {*holds 1 fields, not 2*}

test tagged-prefix {a longer tag is another tag} -body {
    yt::post::tagged "bias_tails b0 1\nbias_tail b1 2\n" bias_tail 2
} -result {{b1 2}}

test table-missing {a missing table stops the script} -body {
    yt::post::table [file join [temporary_folder] none.txt] 4
} -returnCodes error -match glob -result {*cannot read*}

test table-short-row {a short row stops the script} -body {
    set path [file join [temporary_folder] short.txt]
    set channel [open $path w]
    puts $channel "1 2 3 4\n5 6 7\n"
    close $channel
    yt::post::table $path 4
} -returnCodes error -match glob -result {*row of 3 columns*}

test table-one-row {a table of one row stops the script} -body {
    set path [file join [temporary_folder] one.txt]
    set channel [open $path w]
    puts $channel "# comment\n1 2 3 4\n"
    close $channel
    yt::post::table $path 4
} -returnCodes error -match glob -result {*holds 1 rows*}

# ============================================================================
# Picks
# ============================================================================

test least-both-orders {the least of two unequal values, in either order} -body {
    list [yt::post::least {a 1.0 b 2.0}] [yt::post::least {a 2.0 b 1.0}]
} -result {{a 1.0} {b 1.0}}

test greatest-both-orders {the greatest of two unequal values, in either order} -body {
    list [yt::post::greatest {a 1.0 b 2.0}] [yt::post::greatest {a 2.0 b 1.0}]
} -result {{b 2.0} {a 2.0}}

test least-empty {nothing to pick from stops the script} -body {
    yt::post::least {}
} -returnCodes error -match glob -result {*no values*}

# ============================================================================
# Loop gain
# ============================================================================

# Points of T(s) = gain / (s/integrator + 1)^0 ... on a log grid: gain,
# then the poles in rad/s; integrator 1 puts one pole at the origin.
proc loop_points {gain poles {integrator 0} {from 1e-2} {to 1e8}} {
    set points [list]
    for {set exponent [expr {log10($from)}]} {$exponent <= log10($to) + 1e-9} \
            {set exponent [expr {$exponent + 0.05}]} {
        set frequency [expr {pow(10, $exponent)}]
        set omega [expr {2 * acos(-1) * $frequency}]
        set value [list $gain 0.0]
        if {$integrator} {
            set value [yt::post::divide $value [list 0.0 $omega]]
        }
        foreach pole $poles {
            set value [yt::post::divide $value [list 1.0 [expr {$omega / $pole}]]]
        }
        lappend points [list $frequency {*}$value]
    }
    return $points
}

# Margin of the loop of loop_points, solved here by bisection on |T| = 1
# and the sum of the poles' phases.
proc exact_margin {gain poles {integrator 0}} {
    set low 1e-3
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set omega [expr {sqrt($low * $high)}]
        set magnitude $gain
        if {$integrator} {
            set magnitude [expr {$magnitude / $omega}]
        }
        foreach pole $poles {
            set magnitude [expr {$magnitude / sqrt(1 + pow($omega / $pole, 2))}]
        }
        if {$magnitude > 1} {set low $omega} else {set high $omega}
    }
    set phase [expr {$integrator ? -90.0 : 0.0}]
    foreach pole $poles {
        set phase [expr {$phase - atan($omega / $pole) * 180 / acos(-1)}]
    }
    return [list [expr {180.0 + $phase}] [expr {$omega / (2 * acos(-1))}]]
}

test margin-integrator {an integrator with one pole} -body {
    lassign [yt::post::phase_margin [loop_points 1e5 {2e5} 1]] margin crossing
    lassign [exact_margin 1e5 {2e5} 1] expected at
    list [near $margin $expected 0.2] [near [expr {$crossing / $at}] 1 0.01]
} -result {1 1}

test margin-two-poles {a loop of gain 1000 with poles a decade apart} -body {
    lassign [yt::post::phase_margin [loop_points 1e3 {1e3 1e4}]] margin crossing
    lassign [exact_margin 1e3 {1e3 1e4}] expected at
    list [near $margin $expected 0.2] [near [expr {$crossing / $at}] 1 0.01]
} -result {1 1}

test margin-three-poles {three equal poles past the crossing wrap below -180} -body {
    lassign [yt::post::phase_margin [loop_points 1e3 {1e3 1e3 1e3}]] margin
    lassign [exact_margin 1e3 {1e3 1e3 1e3}] expected
    list [near $margin $expected 0.5] [expr {$margin < 0}]
} -result {1 1}

test margin-never-crosses {a loop gain that stays over 1 stops the script} -body {
    yt::post::phase_margin [loop_points 1e9 {1e3} 0 1e-2 1e4]
} -returnCodes error -match glob -result {*never falls to 1*}

test margin-starts-low {a loop gain under 1 at its first point stops the script} -body {
    yt::post::phase_margin [loop_points 0.5 {1e3}]
} -returnCodes error -match glob -result {*not above 1*}

# Two crossings of 1, at 60 and 30 degrees of margin and then the other
# way round; points of magnitude 1 put each crossing on a point.
proc polar {frequency magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    return [list $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

test margin-least-both-orders {the least of two crossings, in either order} -body {
    set result [list]
    foreach {early late} {-120 -150 -150 -120} {
        set points [list [polar 1 10 0] [polar 2 1 $early] [polar 3 0.5 $early] \
                         [polar 4 2 -90] [polar 5 1 $late] [polar 6 0.5 $late]]
        lassign [yt::post::phase_margin $points] margin crossing
        lappend result [format %.1f $margin] [format %.1f $crossing]
    }
    set result
} -result {30.0 5.0 30.0 2.0}

test loop-sense-limit {a first point of real part 1.001 passes, 1.0 and a large negative one stop the script} -body {
    set result [list]
    foreach first {1.001 1.0 -414.0} {
        lappend result [catch {yt::bias::loop_margin VBN [list [list 0.01 $first 0.0] {10 0.1 -0.5}]} message]
    }
    lappend result [string match {*VBN loop gain is -414.0 at 0.01 Hz, not a negative feedback over 1*} $message]
} -result {0 1 1 1}

test closed-loop-recovers {T from H = T / (1 + T) gives the margin of T itself} -body {
    set closed [list]
    foreach point [loop_points 1e5 {2e5} 1 1e-3 1e8] {
        lassign $point frequency real imaginary
        set loop [list $real $imaginary]
        set h [yt::post::divide $loop [list [expr {1 + $real}] $imaginary]]
        lappend closed [list $frequency {*}$h]
    }
    lassign [yt::post::phase_margin [yt::post::loop_from_closed $closed]] margin
    near $margin [lindex [exact_margin 1e5 {2e5} 1] 0] 0.2
} -result 1

test split-sense {the feedback current over the load current, negated} -body {
    lindex [yt::post::loop_from_split {{1 -4 0 2 0}}] 0
} -result {1 2.0 -0.0}

test capacitance-known {1 pF at 1 kHz from its current and voltage} -body {
    set current [expr {2 * acos(-1) * 1e3 * 1e-12}]
    format %.4f [yt::post::capacitance_pf [list [list 1e2 1 0 0 [expr {$current / 10}]] \
                                                [list 1e4 1 0 0 [expr {$current * 10}]]] 1e3]
} -result 1.0000

test capacitance-outside {a frequency outside the table stops the script} -body {
    yt::post::capacitance_pf {{1e2 1 0 0 1} {1e4 1 0 0 1}} 1e5
} -returnCodes error -match glob -result {*outside the table*}

# ============================================================================
# Held range
# ============================================================================

set sweep {{0.1 9.0 0.30} {0.15 5.0 0.25} {0.2 1.0 0.20} {0.25 0.0 0.15}
           {0.3 -2.0 0.10} {0.35 -5.001 0.05} {0.4 -20.0 0.02}}

test held-limit {5.000 mV is held and 5.001 mV is not} -body {
    yt::post::held_range $sweep 0.25 5.0
} -result {0.10 0.25 0}

test held-open {a run that reaches the sweep's end is flagged} -body {
    yt::post::held_range $sweep 0.25 25.0
} -result {0.02 0.30 1}

test held-start-missed {a start point over the limit stops the script} -body {
    yt::post::held_range $sweep 0.1 5.0
} -returnCodes error -match glob -result {*over 5.0*}

# ============================================================================
# Bias bench figures from a case
# ============================================================================

set good [yt::bias::figures $bias_case]

# The greatest tail error, computed here from the case's own lines.
proc case_tail_error {case} {
    set text [read_bytes [file join $case run.log]]
    regexp -line {^bias_iref_a (\S+)} $text -> iref
    set worst 0
    foreach {line current} [regexp -all -inline -line {^bias_tail \S+ (\S+)} $text] {
        set worst [expr {max($worst, abs($current / $iref - 1) * 100)}]
    }
    return $worst
}

# A tagged value of a case's run.log, read here apart from the scripts.
proc case_value {case pattern} {
    if {![regexp -line "^${pattern}\\s+(\\S+)\\s*$" [read_bytes [file join $case run.log]] -> value]} {
        error "bias.test: no '$pattern' in [file tail $case]"
    }
    return $value
}

test bias-case {the case's replica, tail and headroom figures} -body {
    set vbp [case_value $bias_case bias_vbp_v]
    list [near [dict get $good replica_error_mv] [expr {abs([case_value $bias_case bias_replica_mv])}] 1e-9] \
         [near [dict get $good tail_error_pct] [case_tail_error $bias_case] 1e-9] \
         [near [dict get $good vbp_headroom_mv] [expr {1000 * min($vbp, 0.4 - $vbp)}] 1e-9] \
         [expr {[dict get $good phase_margin_deg] == min([dict get $good phase_margin_vbn_deg], \
                                                         [dict get $good phase_margin_vbp_deg])}]
} -result {1 1 1 1}

test bias-tail-both-orders {the greatest tail error, set on either cell} -body {
    set result [list]
    foreach {first second} {1.07e-08 0.95e-08 0.95e-08 1.07e-08} {
        set text [log_with $bias_case {^bias_tail b0 .*$} "bias_tail b0 $first"]
        set text [regsub -all -line {^bias_tail m3 .*$} $text "bias_tail m3 $second"]
        lappend result [format %.2f [dict get [yt::bias::figures [case_with $bias_case run.log $text]] \
                                         tail_error_pct]]
    }
    set result
} -result {7.00 7.00}

test bias-tail-missing {a cell with no tail line stops the script} -body {
    yt::bias::figures [case_with $bias_case run.log [log_with $bias_case {^bias_tail m5 .*$} ""]]
} -returnCodes error -match glob -result {*no bias_tail is printed for m5*}

test bias-tail-twice {a cell printed twice stops the script} -body {
    set text [log_with $bias_case {^bias_tail m5 (.*)$} "bias_tail m5 \\1\nbias_tail m5 \\1"]
    yt::bias::figures [case_with $bias_case run.log $text]
} -returnCodes error -match glob -result {*printed twice*}

test bias-startup-tail-missing {a cell with no start-up tail line stops the script} -body {
    yt::bias::figures [case_with $bias_case run.log [log_with $bias_case {^bias_startup_tail m0 .*$} ""]]
} -returnCodes error -match glob -result {*no bias_startup_tail is printed for m0*}

test bias-table-missing {a missing AC table stops the script} -body {
    yt::bias::figures [case_with $bias_case bias_vbp.txt "" 1]
} -returnCodes error -match glob -result {*cannot read*}

test bias-broken-missing {a missing broken-loop table stops the script} -body {
    yt::bias::figures [case_with $bias_case broken_vbp.txt "" 1]
} -returnCodes error -match glob -result {*cannot read*broken_vbp.txt*}

test bias-broken-vbn-missing {a missing broken VBN loop table stops the script} -body {
    yt::bias::figures [case_with $bias_case broken_vbn.txt "" 1]
} -returnCodes error -match glob -result {*cannot read*broken_vbn.txt*}

test bias-vbn-row-old {a VBN row table of the old nine columns stops the script} -body {
    set rows [list]
    foreach line [split [read_bytes [file join $bias_case bias_vbn.txt]] "\n"] {
        if {[regexp {^\s*(\S+)(.*)$} $line -> frequency rest] && [string index $frequency 0] ne "#"} {
            set line " $frequency 1.0 0.0 $frequency $rest"
        }
        lappend rows $line
    }
    yt::bias::figures [case_with $bias_case bias_vbn.txt [join $rows "\n"]]
} -returnCodes error -match glob -result {*bias_vbn.txt has a row of 9 columns, not 6*}

# ============================================================================
# VBP range sweeps
# ============================================================================

proc range_case {down up} {
    set rows(down) $down
    set rows(up) $up
    set folder [file join [temporary_folder] range_[incr ::copies]]
    file mkdir $folder
    foreach side {down up} {
        set channel [open [file join $folder bias_range_$side.txt] w]
        foreach row $rows($side) {
            lassign $row sweep error level
            puts $channel " $sweep $error $sweep $level"
        }
        close $channel
    }
    return $folder
}

test range-merge {the sweep down is reversed and the shared start kept once} -body {
    yt::bias::range_points [range_case {{0.25 0 0.14} {0.245 -1 0.13} {0.24 -2 0.12}} \
                                       {{0.25 0 0.14} {0.255 1 0.15}}]
} -result {{0.24 -2.0 0.12} {0.245 -1.0 0.13} {0.25 0.0 0.14} {0.255 1.0 0.15}}

test range-starts-differ {sweeps that start at different points stop the script} -body {
    yt::bias::range_points [range_case {{0.25 0 0.14} {0.245 -1 0.13}} \
                                       {{0.2501 0 0.14} {0.255 1 0.15}}]
} -returnCodes error -match glob -result {*range sweeps start at*}

test range-missing {a missing sweep stops the script} -body {
    set folder [range_case {{0.25 0 0.14} {0.245 -1 0.13}} {{0.25 0 0.14} {0.255 1 0.15}}]
    file delete [file join $folder bias_range_up.txt]
    yt::bias::range_points $folder
} -returnCodes error -match glob -result {*cannot read*}

# ============================================================================
# VBP loop broken at the replica loads' gates
# ============================================================================

set broken_cells_text {* cells
.subckt yt_buf_x1 A A_N Y Y_N VBN VBP VDD VSS
X1 Y VBP VDD Y sg13_lv_pmos w=1u l=2u
.ends
.subckt yt_bias IREF VREF VBN VBP VDD VSS
X7 r2 VBP VDD r2 sg13_lv_pmos w=1u l=2u
X8 VDD VBP r2 r2 sg13_lv_pmos w=1u l=2u
X9 VDD VBP VDD VDD sg13_lv_pmos w=1.8u l=10u
X10 VBP pd VDD VDD sg13_lv_pmos w=1.34u l=2u
X11 r2 VDD c2 VSS sg13_lv_nmos w=0.15u l=0.25u
.ends
}

test broken-cells-loads {only the pMOS from R2 with a gate on VBP move to BRKP, in a copy} -body {
    set text [yt::bias::broken_cells $broken_cells_text]
    list [regexp -all -line {^X\d+ .*BRKP} $text] \
         [regexp -line {^\.subckt yt_bias_broken IREF VREF VBN VBP VDD VSS BRKP$} $text] \
         [regexp -line {^X7 r2 BRKP VDD r2 } $text] [regexp -line {^X8 VDD BRKP r2 r2 } $text] \
         [string first $broken_cells_text $text]
} -result {2 1 1 1 0}

test broken-cells-dummies {a dummy of each load stays on VBP with its drain and well on a copy of R2} -body {
    set text [yt::bias::broken_cells $broken_cells_text]
    list [regexp -line {^X7_DUMMY R2_COPY VBP VDD R2_COPY } $text] \
         [regexp -line {^X8_DUMMY VDD VBP R2_COPY R2_COPY } $text] \
         [regexp -line {^E_R2_COPY R2_COPY 0 R2 0 1\n\.ends} $text]
} -result {1 1 1}

test broken-cells-case {names of other case, as a schematic writes them, are found too} -body {
    set text [string map {r2 R2 .subckt .SUBCKT .ends .ENDS sg13_lv_pmos SG13_LV_PMOS} \
                  $broken_cells_text]
    regexp -all -line {^X\d+ .*BRKP} [yt::bias::broken_cells $text]
} -result 2

test broken-cells-no-load {a yt_bias with no replica load stops the script} -body {
    yt::bias::broken_cells [regsub -all -line {^X[78] .*$} $broken_cells_text ""]
} -returnCodes error -match glob -result {*no replica load*}

test broken-cells-no-cell {cells without yt_bias stop the script} -body {
    yt::bias::broken_cells [string map {yt_bias yt_other} $broken_cells_text]
} -returnCodes error -match glob -result {*no subcircuit yt_bias*}

test broken-cells-no-end {a yt_bias without .ends stops the script} -body {
    yt::bias::broken_cells [string range $broken_cells_text 0 \
                                [expr {[string last ".ends" $broken_cells_text] - 1}]]
} -returnCodes error -match glob -result {*no .ends*}

test broken-cells-twice {cells with yt_bias twice stop the script} -body {
    yt::bias::broken_cells "$broken_cells_text[string range $broken_cells_text \
                                [string first ".subckt yt_bias " $broken_cells_text] end]"
} -returnCodes error -match glob -result {*yt_bias twice*}

set broken_deck_text {* bench
.include cells.spice
XBIAS iref  vref  vbn   vbpb  vddb  0     yt_bias
XRNG  irng  vrng  vbnh  vbph  vddr  0     yt_bias
.control
op
.endc
.end
}

test broken-deck {the deck takes the broken cell, the break and a control block of its own} -body {
    set text [yt::bias::broken_deck $broken_deck_text]
    list [regexp -line {^\.include cells_broken\.spice$} $text] \
         [regexp -line {^XBIAS iref  vref  vbn   vbpb  vddb  0     brkp yt_bias_broken$} $text] \
         [regexp -line {^XRNG .* yt_bias$} $text] [regexp -line {^LBRK brkp vbp 1e15$} $text] \
         [regexp {let loop = -v\(vbp\) / v\(brkp\)} $text] [regexp -all {\.control} $text]
} -result {1 1 1 1 1 1}

test broken-deck-no-instance {a deck without XBIAS stops the script} -body {
    yt::bias::broken_deck [regsub -line {^XBIAS .*$} $broken_deck_text ""]
} -returnCodes error -match glob -result {*no instance XBIAS*}

test broken-deck-no-include {a deck that does not include cells.spice stops the script} -body {
    yt::bias::broken_deck [string map {cells.spice other.spice} $broken_deck_text]
} -returnCodes error -match glob -result {*does not include cells.spice*}

test broken-deck-no-control {a deck without a control block stops the script} -body {
    yt::bias::broken_deck [string map {.control .ctl} $broken_deck_text]
} -returnCodes error -match glob -result {*no .control block*}

# ============================================================================
# VBN loop broken at the gate of the regulator's input
# ============================================================================

# Devices as an extraction numbers them: MN1 is X11, with its drain and
# source in the order that the extraction chose; an nMOS with its drain on
# IREF, a pMOS with its gate on IREF and an nMOS of another cell with its
# gate on a net IREF are no regulator input.
set regulator_cells_text {* cells
.subckt yt_buf_x1 IREF A_N Y Y_N VBN VBP VDD VSS
X1 cs IREF Y VSS sg13_lv_nmos w=0.22u l=0.38u
.ends
.subckt yt_bias IREF VREF VBN VBP VDD VSS
X3 IREF VDD c1 VSS sg13_lv_nmos w=0.22u l=0.38u
X11 tn IREF p1 VSS sg13_lv_nmos w=0.15u l=16u
X12 p2 VREF tn VSS sg13_lv_nmos w=0.15u l=16u
X13 VBN IREF VDD VDD sg13_lv_pmos w=0.15u l=2u
X7 IREF VBN IREF IREF sg13_lv_pmos w=1.5u l=12u
.ends yt_bias
}

test regulator-cells-input {only the nMOS of yt_bias with its gate on IREF moves to BRKN, in a copy} -body {
    set text [yt::bias::regulator_cells $regulator_cells_text]
    set copy [string range $text [string length $regulator_cells_text] end]
    list [string first $regulator_cells_text $text] [regexp -all -line {^X\S* .*BRKN} $copy] \
         [regexp -line {^\.subckt yt_bias_vbn IREF VREF VBN VBP VDD VSS BRKN$} $copy] \
         [regexp -line {^X11 tn BRKN p1 VSS sg13_lv_nmos w=0.15u l=16u$} $copy] \
         [regexp -line {^X12 p2 VREF tn VSS } $copy] [regexp -line {^X13 VBN IREF VDD VDD } $copy] \
         [regexp -line {^X3 IREF VDD c1 VSS } $copy] [regexp -line {^\.ends yt_bias_vbn$} $copy] \
         [regexp -line {^X1 } $copy]
} -result {0 1 1 1 1 1 1 1 0}

test regulator-cells-dummy {a dummy of MN1 stays on IREF with its drain and source on copies of theirs} -body {
    set text [yt::bias::regulator_cells $regulator_cells_text]
    list [regexp -line {^X11_DUMMY tn_COPY IREF p1_COPY VSS sg13_lv_nmos w=0.15u l=16u$} $text] \
         [regexp {\nE_p1_COPY p1_COPY 0 p1 0 1\nE_tn_COPY tn_COPY 0 tn 0 1\n\.ends yt_bias_vbn\n} $text]
} -result {1 1}

test regulator-cells-case {names of other case, as a schematic writes them, are found too} -body {
    set text [string map {X11 XMN1 tn TN p1 P1 .subckt .SUBCKT .ends .ENDS sg13_lv_nmos SG13_LV_NMOS} \
                  $regulator_cells_text]
    regexp -all -line {^XMN1 TN BRKN P1 VSS } [yt::bias::regulator_cells $text]
} -result 1

test regulator-cells-continuation {a device line continued on a + line is read whole} -body {
    set text [string map {"X11 tn IREF p1 VSS sg13_lv_nmos " "X11 tn IREF\n+ p1 VSS sg13_lv_nmos\n+ "} \
                  $regulator_cells_text]
    regexp -line {^X11 tn BRKN p1 VSS sg13_lv_nmos +w=0.15u l=16u$} [yt::bias::regulator_cells $text]
} -result 1

test regulator-cells-none {a yt_bias with no nMOS whose gate is on IREF stops the script} -body {
    yt::bias::regulator_cells [regsub -line {^X11 .*$} $regulator_cells_text ""]
} -returnCodes error -match glob -result {*no regulator input MN1*}

test regulator-cells-two {two nMOS with their gate on IREF stop the script, named} -body {
    yt::bias::regulator_cells [regsub -line {^(X11 .*)$} $regulator_cells_text \
                                   "\\1\nX14 tn IREF p1 VSS sg13_lv_nmos w=0.15u l=16u"]
} -returnCodes error -match glob -result {*2 sg13_lv_nmos with their gate on IREF (X11, X14)*}

test regulator-cells-garbled {an nMOS line of yt_bias with a net missing stops the script} -body {
    yt::bias::regulator_cells [string map {"X11 tn IREF p1 VSS" "X11 tn IREF p1"} $regulator_cells_text]
} -returnCodes error -match glob -result {*not a device on four nets: 'X11 tn IREF p1 sg13_lv_nmos*}

test regulator-cells-no-end {a yt_bias without .ends stops the script} -body {
    yt::bias::regulator_cells [string range $regulator_cells_text 0 \
                                   [expr {[string last ".ends" $regulator_cells_text] - 1}]]
} -returnCodes error -match glob -result {*no .ends*}

test regulator-cells-no-cell {cells without yt_bias stop the script} -body {
    yt::bias::regulator_cells [string map {yt_bias yt_other} $regulator_cells_text]
} -returnCodes error -match glob -result {*no subcircuit yt_bias*}

test regulator-cells-twice {cells with yt_bias twice stop the script} -body {
    yt::bias::regulator_cells "$regulator_cells_text[string range $regulator_cells_text \
                                   [string first ".subckt yt_bias " $regulator_cells_text] end]"
} -returnCodes error -match glob -result {*yt_bias twice*}

test regulator-deck {the deck takes the copy, the break from the IREF node and a control block of its own} -body {
    set text [yt::bias::regulator_deck $broken_deck_text]
    list [regexp -line {^\.include cells_vbn\.spice$} $text] \
         [regexp -line {^XBIAS iref  vref  vbn   vbpb  vddb  0     brkn yt_bias_vbn$} $text] \
         [regexp -line {^XRNG .* yt_bias$} $text] [regexp -line {^LBRKN brkn iref 1e15$} $text] \
         [regexp -line {^CBRKN brkn vtestn 1e6$} $text] [regexp -line {^VBRKN vtestn 0 dc 0 ac 1$} $text] \
         [regexp {let loop = -v\(iref\) / v\(brkn\)\nwrdata broken_vbn\.txt loop} $text] \
         [regexp -all {\.control} $text]
} -result {1 1 1 1 1 1 1 1}

test regulator-deck-net {the break takes the net that XBIAS has on IREF} -body {
    set text [yt::bias::regulator_deck [string map {"XBIAS iref " "XBIAS irefx "} $broken_deck_text]]
    list [regexp -line {^LBRKN brkn irefx 1e15$} $text] [regexp {let loop = -v\(irefx\) / v\(brkn\)} $text]
} -result {1 1}

test regulator-deck-no-instance {a deck without XBIAS stops the script} -body {
    yt::bias::regulator_deck [regsub -line {^XBIAS .*$} $broken_deck_text ""]
} -returnCodes error -match glob -result {*no instance XBIAS*}

test regulator-run-failed {a broken VBN run whose ngspice log shows a failed analysis stops the script} -body {
    set folder [file join [temporary_folder] failed_run]
    file delete -force $folder
    file mkdir $folder
    yt::bias::run_broken $folder VBN cells_vbn.spice "* none\n" broken_vbn.sp \
        "* failed run\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"Warning: source stepping failed\"\n.endc\n.end\n" \
        broken_vbn.log broken_vbn.txt
} -returnCodes error -match glob -result {*broken_vbn.log shows a failed analysis*}

test bias-startup-short {a start-up run that ends before 1000 delays stops the script} -body {
    set stop [yt::post::single [read_bytes [file join $bias_case run.log]] bias_settled_s]
    set short [log_with $bias_case {^bias_stop_s .*$} "bias_stop_s [expr {$stop * (1 - 1e-9)}]"]
    set equal [log_with $bias_case {^bias_stop_s .*$} "bias_stop_s $stop"]
    list [catch {yt::bias::figures [case_with $bias_case run.log $short]}] \
         [catch {yt::bias::figures [case_with $bias_case run.log $equal]}]
} -result {1 0}

test bias-vbn-sense {a broken VBN loop that returns in phase stops the script} -body {
    set rows [list]
    foreach line [split [read_bytes [file join $bias_case broken_vbn.txt]] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 3 && [string index [lindex $words 0] 0] ne "#"} {
            lset words 1 [expr {-[lindex $words 1]}]
            lset words 2 [expr {-[lindex $words 2]}]
        }
        lappend rows [join $words " "]
    }
    yt::bias::figures [case_with $bias_case broken_vbn.txt [join $rows "\n"]]
} -returnCodes error -match glob -result {*VBN loop gain is -*not a negative feedback over 1*}

test bias-garbled-replica {a replica line that is no number stops the script} -body {
    yt::bias::figures [case_with $bias_case run.log \
        [log_with $bias_case {^bias_replica_mv .*$} "bias_replica_mv -0.3x"]]
} -returnCodes error -match glob -result {*not a number*}

# ============================================================================
# Swing bench figures from a case
# ============================================================================

# The greatest slope factor of the swing case, read here apart from the
# script.
proc case_slope {case} {
    set greatest ""
    foreach device {pair level1 level2 level3} {
        if {![regexp -line "^swing_slope $device\\s+(\\S+)\\s+\\S+\\s*\$" \
                  [read_bytes [file join $case run.log]] -> value]} {
            error "bias.test: no slope line of $device in [file tail $case]"
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    return $greatest
}

# The swing case with one slope line set to a slope factor and current.
proc slope_case {device factor current} {
    global swing_case
    set text [log_with $swing_case "^swing_slope $device .*\$" "swing_slope $device $factor $current"]
    return [case_with $swing_case run.log $text]
}

test swing-case {margin, target and spread of the case, by hand} -body {
    set figures [yt::swing::figures $swing_case]
    set mark [expr {4000 * [case_slope $swing_case] * [case_value $swing_case swing_ut]}]
    set swings [list]
    foreach cell {b0 b1 m0 m1 m2 m3 m4 m5 m6 m7} {
        lappend swings [expr {1000 * [case_value $swing_case "swing_cell $cell"]}]
    }
    set buffer [lindex $swings 0]
    set distances [lmap swing $swings {expr {abs($swing - 150)}}]
    list [near [dict get $figures least_margin_mv] [expr {[tcl::mathfunc::min {*}$swings] - $mark}] 1e-9] \
         [near [dict get $figures target_error_mv] [expr {abs($buffer - 150)}] 1e-9] \
         [near [dict get $figures worst_error_mv] [tcl::mathfunc::max {*}$distances] 1e-9]
} -result {1 1 1}

test swing-least-both-orders {the least swing, set on either cell} -body {
    set result [list]
    foreach {first second} {0.120 0.130 0.130 0.120} {
        set text [log_with $swing_case {^swing_cell b0 .*$} "swing_cell b0 $first"]
        set text [regsub -all -line {^swing_cell m6 .*$} $text "swing_cell m6 $second"]
        lappend result [format %.1f [dict get [yt::swing::figures [case_with $swing_case run.log $text]] \
                                         least_swing_mv]]
    }
    set result
} -result {120.0 120.0}

test swing-target-buffers {a maj3 far from 150 mV moves the spread, not the target} -body {
    set text [log_with $swing_case {^swing_cell m1 .*$} "swing_cell m1 0.200"]
    set figures [yt::swing::figures [case_with $swing_case run.log $text]]
    set buffer [expr {1000 * [case_value $swing_case "swing_cell b0"]}]
    list [near [dict get $figures target_error_mv] [expr {abs($buffer - 150)}] 1e-9] \
         [format %.1f [dict get $figures worst_error_mv]]
} -result {1 50.0}

test swing-missing-cell {a cell with no swing stops the script} -body {
    yt::swing::figures [case_with $swing_case run.log [log_with $swing_case {^swing_cell m7 .*$} ""]]
} -returnCodes error -match glob -result {*no swing is printed for m7*}

test swing-garbled-slope {a slope factor that is no number stops the script} -body {
    yt::swing::figures [slope_case level2 n/a 1e-11]
} -returnCodes error -match glob -result {*not a number*}

test swing-slope-current {a slope current 0.99 % off passes and 1.01 % off stops the script} -body {
    set result [list]
    foreach current {1.0099e-11 1.0101e-11 0.9901e-11 0.9899e-11} {
        lappend result [catch {yt::swing::figures [slope_case level3 1.25 $current]}]
    }
    set result
} -result {0 1 0 1}

test swing-slope-greatest {the mark takes the greater slope factor, set on either device} -body {
    set thermal [case_value $swing_case swing_ut]
    set result [list]
    foreach {pair level1} {1.40 1.30 1.30 1.40} {
        set text [log_with $swing_case {^swing_slope pair .*$} "swing_slope pair $pair 1e-11"]
        set text [regsub -all -line {^swing_slope level1 .*$} $text "swing_slope level1 $level1 1e-11"]
        set figures [yt::swing::figures [case_with $swing_case run.log $text]]
        lappend result [near [dict get $figures mark_mv] [expr {4000 * 1.40 * $thermal}] 1e-9]
    }
    set result
} -result {1 1}

test swing-slope-missing {a slope device printed never, twice or unknown stops the script} -body {
    set log [read_bytes [file join $swing_case run.log]]
    set result [list]
    lappend result [catch {yt::swing::figures [case_with $swing_case run.log \
        [log_with $swing_case {^swing_slope level2 .*$} ""]]} message]
    lappend result [string match {*no slope factor is printed for level2*} $message]
    lappend result [catch {yt::swing::figures [case_with $swing_case run.log \
        "$log\nswing_slope pair 1.2 1e-11\n"]} message]
    lappend result [string match {*printed twice*} $message]
    lappend result [catch {yt::swing::figures [case_with $swing_case run.log \
        "$log\nswing_slope tail 1.2 1e-11\n"]} message]
    lappend result [string match {*unknown device 'tail'*} $message]
} -result {1 1 1 1 1 1}

test log-failed-op {a log of an operating point that failed stops the script} -body {
    set result [list]
    foreach line {"Warning: source stepping failed" "doAnalyses: TRAN:  Timestep too small; time = 1e-3"
                  "tran simulation(s) aborted" "Warning: Dynamic gmin stepping failed"} {
        set text "[read_bytes [file join $swing_case run.log]]\n$line\n"
        lappend result [catch {yt::swing::figures [case_with $swing_case run.log $text]}]
    }
    set result
} -result {1 1 1 0}

test log-transient-op {source stepping that fails stops the script, whatever ngspice tries after it} -body {
    set result [list]
    set failed "Warning: source stepping failed\nNote: Transient op started"
    foreach tail [list "$failed\nNote: Transient op finished successfully" $failed \
                       "$failed\nWarning: Transient op failed"] {
        set text "[read_bytes [file join $swing_case run.log]]\n$tail\n"
        lappend result [catch {yt::swing::figures [case_with $swing_case run.log $text]}]
    }
    set result
} -result {1 1 1}

test swing-missing-log {a run folder with no run.log stops the script} -body {
    yt::swing::figures [case_with $swing_case run.log "" 1]
} -returnCodes error -match glob -result {*cannot read*}

# ============================================================================
# Self-fed rings of the swing bench
# ============================================================================

set rings     {buf0 buf1 maj3a0 maj3a1 maj3b0 maj3b1 maj3c0 maj3c1}
set swing_log [read_bytes [file join $swing_case run.log]]
set case_mark [expr {4000 * [case_slope $swing_case] * [case_value $swing_case swing_ut]}]

# The settled swing of a ring in the case, in volts, read here apart from
# the script.
proc case_ring {ring} {
    global swing_log
    if {![regexp -line "^swing_ring $ring\\s+(\\S+)\\s+\\S+\\s*\$" $swing_log -> value]} {
        error "bias.test: no ring line of $ring in the swing case"
    }
    return $value
}

# The case's run.log with the line of one ring replaced.
proc ring_log {text ring settled {middle ""}} {
    if {$middle eq ""} {
        set middle $settled
    }
    return [regsub -all -line "^swing_ring $ring .*\$" $text "swing_ring $ring $settled $middle"]
}

# The case log with every ring settled at 200 mV, above any ring of the case,
# so that a test sets the least ring itself.
proc high_rings {} {
    global swing_log rings
    set text $swing_log
    foreach ring $rings {
        set text [ring_log $text $ring 0.200]
    }
    return $text
}

proc ring_figures {text} {
    global swing_case
    return [yt::swing::figures [case_with $swing_case run.log $text]]
}

test chain-case {the chain margin of the case, by hand from its eight ring lines} -body {
    set swings [lmap ring $rings {expr {1000 * [case_ring $ring]}}]
    set figures [yt::swing::figures $swing_case]
    list [llength $swings] \
         [near [dict get $figures chain_margin_mv] [expr {[tcl::mathfunc::min {*}$swings] - $case_mark}] 1e-9] \
         [near [dict get $figures mark_mv] $case_mark 1e-9]
} -result {8 1 1}

test chain-limit {a least ring 0.001 mV over the mark gives a margin over 0, and 0.001 mV under, one below} -body {
    set result [list]
    foreach offset {0.001 -0.001} {
        set level [format %.9f [expr {($case_mark + $offset) / 1000}]]
        set margin [dict get [ring_figures [ring_log [high_rings] maj3c1 $level]] chain_margin_mv]
        lappend result [expr {$margin > 0}] [near $margin $offset 1e-5]
    }
    set result
} -result {1 1 0 1}

test chain-least-both-orders {the least ring swing, set on either ring} -body {
    set result [list]
    foreach {first second} {0.120 0.130 0.130 0.120} {
        set text [ring_log [high_rings] buf0 $first]
        set text [ring_log $text maj3b1 $second]
        lappend result [format %.3f [expr {[dict get [ring_figures $text] chain_margin_mv] + $case_mark}]]
    }
    set result
} -result {120.000 120.000}

test chain-cells-apart {a ring under the mark moves the chain margin, not the cells' least margin} -body {
    set figures [ring_figures [ring_log $swing_log maj3a0 0.050]]
    set cells [yt::swing::figures $swing_case]
    list [near [dict get $figures chain_margin_mv] [expr {50 - $case_mark}] 1e-9] \
         [near [dict get $figures least_margin_mv] [dict get $cells least_margin_mv] 1e-12]
} -result {1 1}

test chain-ring-missing {a ring with no line is an error} -body {
    yt::swing::chain_margin [regsub -all -line {^swing_ring maj3a1 .*$} $swing_log ""] $case_mark
} -returnCodes error -match glob -result {*no swing is printed for ring maj3a1*}

test chain-ring-twice {a ring printed twice is an error} -body {
    yt::swing::chain_margin [regsub -all -line {^(swing_ring buf1 .*)$} $swing_log "\\1\n\\1"] $case_mark
} -returnCodes error -match glob -result {*ring buf1 is printed twice*}

test chain-ring-garbled {a ring swing that is no number is an error} -body {
    yt::swing::chain_margin [ring_log $swing_log maj3b0 0.13x 0.13] $case_mark
} -returnCodes error -match glob -result {*swing of ring maj3b0 is not a number*}

test chain-ring-short {a ring line with a value missing is an error} -body {
    yt::swing::chain_margin [regsub -all -line {^swing_ring maj3c0 (\S+) \S+$} $swing_log {swing_ring maj3c0 \1}] \
        $case_mark
} -returnCodes error -match glob -result {*'swing_ring' line holds 2 fields, not 3*}

test chain-ring-unknown {a ring line of a name the bench does not hold is an error} -body {
    yt::swing::chain_margin "$swing_log\nswing_ring maj3d0 0.14 0.14\n" $case_mark
} -returnCodes error -match glob -result {*'maj3d0' is no ring of the bench*}

test chain-ring-settling {a ring that moved 0.099 mV over the run's second half passes, and 0.101 mV is an error} -body {
    set result [list]
    foreach move {0.099 0.101 -0.099 -0.101} {
        set text [ring_log $swing_log buf1 0.140000 [format %.6f [expr {0.140 - $move / 1000}]]]
        lappend result [catch {yt::swing::chain_margin $text $case_mark}]
    }
    set result
} -result {0 1 0 1}

# A fault in the ring lines withholds the chain margin alone, so that
# sign-off reports its row unmeasured; the script notes it on stderr.
test chain-withheld {a garbled ring line withholds the chain margin and leaves the cells' figures} -body {
    set figures [ring_figures [ring_log $swing_log maj3b0 0.13x 0.13]]
    set clean [yt::swing::figures $swing_case]
    list [dict exists $figures chain_margin_mv] [dict exists $clean chain_margin_mv] \
         [expr {[dict remove $clean chain_margin_mv] eq $figures}]
} -result {0 1 1}

test entry-chain-withheld {the script on a case with a missing ring line exits 0, prints no chain margin and says why} -body {
    set folder [case_with $swing_case run.log [regsub -all -line {^swing_ring maj3c1 .*$} $swing_log ""]]
    set status [catch {exec tclsh [file join $project benches swing.tcl] $folder 2>@1} output]
    list $status [regexp -line {^chain_margin_mv = } $output] [regexp -line {^least_margin_mv = } $output] \
         [regexp -line {^swing\.tcl: chain_margin_mv withheld: .*no swing is printed for ring maj3c1} $output]
} -result {0 0 1 1}

# ============================================================================
# Rings and row of the swing bench's netlist
# ============================================================================

# Every instance of the bench as {name nets cell copies}, its continuation
# lines joined.
proc bench_instances {} {
    global project
    set text [regsub -all {\n\+} [read_bytes [file join $project benches swing.sp]] " "]
    set instances [list]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {X*} [lindex $words 0]]} {
            continue
        }
        set copies 1
        if {[regexp {^m=(\d+)$} [lindex $words end] -> copies]} {
            set words [lrange $words 0 end-1]
        }
        lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $copies]
    }
    return $instances
}

# The level at which each of the bench's hold sources holds its net, as a
# dict of net and level; a net held twice stops the test.
proc bench_holds {} {
    global project
    set holds [dict create]
    foreach {match net level} [regexp -all -inline -line \
                                   {^BHOLD\d+\s+(\S+)\s+0\s+I = v\(hold\) \* \{hold_g\} \* \(v\(\S+?\)\s+-\s+\{([^\}]*)\}\)\s*$} \
                                   [read_bytes [file join $project benches swing.sp]]] {
        if {[dict exists $holds $net]} {
            error "bias.test: $net is held twice"
        }
        dict set holds $net [string map {" " ""} $level]
    }
    return $holds
}

test row-count {the row holds 64 gates, six yt_buf_x1 and 58 yt_maj3_x1} -body {
    set count [dict create yt_buf_x1 0 yt_maj3_x1 0]
    foreach instance [bench_instances] {
        lassign $instance name nets cell copies
        if {[dict exists $count $cell]} {
            dict incr count $cell $copies
        }
    }
    list [dict get $count yt_buf_x1] [dict get $count yt_maj3_x1] \
         [expr {[dict get $count yt_buf_x1] + [dict get $count yt_maj3_x1]}]
} -result {6 58 64}

# Each stage's inputs are the outputs of the stage before, the complement
# input of a maj3 ring swapped, and its outputs are its own; each output is
# held at its level in the ring's state, VDD for a 1 and VDD - 150 mV for a
# 0, and nothing else is held.
test ring-wiring {every ring stage takes the outputs of the stage before, closed without inversion} -body {
    set instances [bench_instances]
    set levels [bench_holds]
    set held 0
    set faults [list]
    foreach ring $rings {
        regexp {^(buf|maj3)([abc]?)([01])$} $ring -> kind complement state
        set cell [expr {$kind eq "buf" ? "yt_buf_x1" : "yt_maj3_x1"}]

        # Stages by their output Y, which stands sixth from the end
        set stages [dict create]
        foreach instance $instances {
            if {[regexp "^${ring}_y(\\d+)\$" [lindex $instance 1 end-5] -> stage]} {
                dict lappend stages $stage $instance
            }
        }
        set count [dict size $stages]
        set numbers [list]
        for {set stage 1} {$stage <= $count} {incr stage} {
            lappend numbers $stage
        }
        if {$count < 2 || [lsort -integer [dict keys $stages]] ne $numbers} {
            lappend faults "$ring has the stages [lsort -integer [dict keys $stages]]"
            continue
        }

        # Inputs, outputs and starting levels of each stage
        set y_level  [expr {$state ? "hold_high" : "hold_low"}]
        set yn_level [expr {$state ? "hold_low" : "hold_high"}]
        for {set stage 1} {$stage <= $count} {incr stage} {
            set before [expr {$stage == 1 ? $count : $stage - 1}]
            set like [list ${ring}_y$before ${ring}_yn$before]
            set swapped [list ${ring}_yn$before ${ring}_y$before]
            set inputs $like
            if {$kind eq "maj3"} {
                set inputs [concat {*}[lmap pin {a b c} {expr {$pin eq $complement ? $swapped : $like}}]]
            }
            set expected [list {*}$inputs ${ring}_y$stage ${ring}_yn$stage vbn vbp vdd 0]
            set found [dict get $stages $stage]
            if {[llength $found] != 1 || [lindex $found 0 1] ne $expected
                || [lindex $found 0 2] ne $cell || [lindex $found 0 3] != 1} {
                lappend faults "$ring stage $stage is not one $cell on '$expected'"
            }
            foreach {net level} [list ${ring}_y$stage $y_level ${ring}_yn$stage $yn_level] {
                if {![dict exists $levels $net] || [dict get $levels $net] ne $level} {
                    lappend faults "$net is not held at $level"
                }
                incr held
            }
        }
    }
    if {[dict size $levels] != $held} {
        lappend faults "[dict size $levels] nets are held, not $held"
    }
    set deck [read_bytes [file join $project benches swing.sp]]
    foreach {name value} {hold_high {vdd} hold_low {vdd - 0.15}} {
        if {![regexp -line "^\\.param\\s+$name\\s+=\\s+\\{$value\\}\\s*\$" $deck]} {
            lappend faults "$name is not \{$value\}"
        }
    }
    set faults
} -result {}

# ============================================================================
# Entry of the scripts
# ============================================================================

test entry-missing-folder {a script run on a missing folder exits 1} -body {
    set status [catch {exec tclsh [file join $project benches swing.tcl] \
                           [file join [temporary_folder] none]} output]
    list $status [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 CHILDSTATUS 1}

test entry-prints-figures {a script run on a case prints its figures as name = number} -body {
    set output [exec tclsh [file join $project benches swing.tcl] $swing_case]
    list [regexp -line {^least_margin_mv = [0-9.e+-]+$} $output] \
         [regexp -line {^target_error_mv = [0-9.e+-]+$} $output] \
         [regexp -line {^chain_margin_mv = [0-9.e+-]+$} $output]
} -result {1 1 1}

# The bias script's entry runs the broken VBP loop before the figures, and a
# case holds no cells to run it on.
test entry-bias-breaks-first {the bias script on a case without cells exits 1 and names them} -body {
    set status [catch {exec tclsh [file join $project benches bias.tcl] $bias_case} output]
    list $status [string match "*cells.spice*" $output]
} -result {1 1}

cleanupTests
