# ============================================================================
# swing_sim.test  Ring level of the swing bench against second simulations
# ============================================================================
#
# The bench runs once on the schematic cells at tt_100p. Its ring of least
# swing is then run alone, with VBN and VBP from sources at the bench's
# levels at the end of its transient: in a transient of 1000 delay guesses
# from its state, held by .ic in the operating point and let go; in the same
# transient from 80 % of the bench's level; and in an operating point with
# .nodeset at its state. Each must give the bench's level within 1 mV, in
# the sense of the ring's state, which catches a factor of 2 or a wrong
# sense. The transients do not use uic, for the reason given below.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches swing.tcl]

set corner    tt_100p
set tolerance 1.0                      ;# mV, bench against second simulation
set settle    1000                     ;# delay guesses of the lone ring's transient
set bench     [deck_body [file join $project benches swing.sp]]

# ============================================================================
# Bench run
# ============================================================================

# The bench, with VBN and VBP printed at the end of its transient
set end [string first ".endc" $bench]
if {$end < 0} {
    error "swing_sim: no .endc in benches/swing.sp"
}
set printed {let vbn_end = v(vbn)[last]
let vbp_end = v(vbp)[last]
echo "ring_vbn $&vbn_end"
echo "ring_vbp $&vbp_end"
}
set folder [run_schematic swing_$corner "[string range $bench 0 [expr {$end - 1}]]$printed[string range $bench $end end]" $corner]
set log    [yt::post::read_log [file join $folder run.log]]
set vbn    [yt::post::single $log ring_vbn]
set vbp    [yt::post::single $log ring_vbp]

# The ring of least swing
lassign [yt::post::least [yt::swing::ring_swings $log]] ring level
puts [format "swing_sim: ring %s settles at %.3f mV in the bench, VBN %.4f V, VBP %.4f V" $ring $level $vbn $vbp]

# ============================================================================
# The ring alone
# ============================================================================

# The ring's instances and the options, taken from the bench
set joined [regsub -all {\n\+} $bench " "]
set instances [list]
foreach line [split $joined "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {X*} [lindex $words 0]] && [regexp "^${ring}_y\\d+\$" [lindex $words end-6]]} {
        lappend instances $line
    }
}
set options [lsearch -all -inline -regexp [split $joined "\n"] {^\.options\s}]
if {[llength $instances] < 2} {
    error "swing_sim: ring $ring has [llength $instances] stages in benches/swing.sp"
}
set count [llength $instances]
set state [string index $ring end]

# A copy of the ring whose nets and instances carry a suffix, started at a
# swing in the sense of its state, centred 75 mV under VDD.
proc copy_of {instances ring suffix swing count state} {
    set lines [list]
    foreach line $instances {
        set words [regexp -all -inline {\S+} [string map [list "${ring}_" "${ring}${suffix}_"] $line]]
        lappend lines [join [lreplace $words 0 0 "[lindex $words 0]$suffix"] " "]
    }
    set high [format {{vdd - 0.075 + %.6f}} [expr {$swing / 2}]]
    set low  [format {{vdd - 0.075 - %.6f}} [expr {$swing / 2}]]
    lassign [expr {$state ? [list $high $low] : [list $low $high]}] y yn
    set levels [list]
    for {set stage 1} {$stage <= $count} {incr stage} {
        lappend levels "v(${ring}${suffix}_y$stage)=$y" "v(${ring}${suffix}_yn$stage)=$yn"
    }
    lappend lines ".ic [join $levels " "]"
    return $lines
}

# The least swing of a ring's stages in the sense of its state, as the
# lines of a control block that leave it in the vector least
proc least_of {ring count state} {
    set lines [list]
    for {set stage 1} {$stage <= $count} {incr stage} {
        set swing "v(${ring}_y$stage) - v(${ring}_yn$stage)"
        if {!$state} {
            set swing "v(${ring}_yn$stage) - v(${ring}_y$stage)"
        }
        lappend lines [expr {$stage == 1 ? "let least = $swing" : "let stage = $swing"}]
        if {$stage > 1} {
            lappend lines "let least = least - (least - stage) * (stage lt least)"
        }
    }
    return [join $lines "\n"]
}

# With uic the kit's PSP devices start their inner gate nodes at 0 V, so
# for the first step every load is fully on and every pair off. In this
# step's runs at tt_100p that took a lone ring from 150 mV to under 10 mV
# within 2 us; a buffer ring came back to its level, and the maj3 ring with
# the complement on B stayed at zero swing. The lone rings therefore start
# from an operating point with their outputs held by .ic, without uic,
# which the bench does not use: one at the state's 150 mV, one at 80 % of
# the bench's level, from below.
lassign [corner_values $corner] process iss
set guess [expr {0.693 * 20e-15 * 0.15 / $iss}]
set low_start [expr {0.8 * $level / 1000}]
set supplies [list {*}$options "VDD vdd 0 {vdd}" "VBN vbn 0 $vbn" "VBP vbp 0 $vbp" {*}$instances]
set deck [join [list {*}$supplies [lindex [copy_of $instances $ring "" 0.15 $count $state] end] \
    {*}[copy_of $instances $ring below $low_start $count $state] \
    ".control" "set noaskquit" \
    "tran $guess [expr {$settle * $guess}]" "linearize" \
    "let last = length(time) - 1" "let half = floor(last / 2)" \
    [least_of $ring $count $state] \
    "let settled = least\[last\]" "let middle = least\[half\]" {echo "alone_tran $&settled $&middle"} \
    [least_of ${ring}below $count $state] \
    "let settled = least\[last\]" "let middle = least\[half\]" {echo "alone_below $&settled $&middle"} \
    ".endc" ".end"] "\n"]
set alone [run_schematic ring_$corner $deck $corner]
set alone_log [yt::post::read_log [file join $alone run.log]]

# The operating point runs on its own: ngspice needed gmin stepping for the
# two rings together, which drops the .nodeset levels.
set deck [join [list {*}$supplies \
    [regsub {^\.ic} [lindex [copy_of $instances $ring "" 0.15 $count $state] end] ".nodeset"] \
    ".control" "set noaskquit" \
    "op" [least_of $ring $count $state] {echo "alone_op $&least"} \
    ".endc" ".end"] "\n"]
set alone_op [run_schematic ring_op_$corner $deck $corner]
set alone_op_log [yt::post::read_log [file join $alone_op run.log]]

# Levels of the lone ring, in mV
set operating [expr {1000 * [yt::post::single $alone_op_log alone_op]}]
foreach tag {alone_tran alone_below} {
    set lines [yt::post::tagged $alone_log $tag 2]
    if {[llength $lines] != 1} {
        error "swing_sim: '$tag' is printed [llength $lines] times, not once"
    }
    set alone_levels($tag) [lmap value [lindex $lines 0] {expr {1000 * [yt::post::number $value $tag]}}]
}
lassign $alone_levels(alone_tran) settled middle
lassign $alone_levels(alone_below) below below_middle
puts [format "swing_sim: ring %s alone, %.3f mV in the operating point, %.3f mV after %d guesses from its state (%.3f at half), %.3f mV from %.1f mV (%.3f at half)" \
          $ring $operating $settled $settle $middle $below [expr {1000 * $low_start}] $below_middle]

test ring-transient {the ring's level within 1 mV of the lone ring started from its state, which has settled} -body {
    list [expr {abs($level - $settled) <= $tolerance}] [expr {abs($settled - $middle) <= 0.1}]
} -result {1 1}

test ring-from-below {the lone ring started at 80 % of the bench's level settles within 1 mV of it} -body {
    list [expr {abs($level - $below) <= $tolerance}] [expr {abs($below - $below_middle) <= 0.1}]
} -result {1 1}

test ring-operating-point {the ring's level within 1 mV of the lone ring's operating point at its state} -body {
    expr {abs($level - $operating) <= $tolerance}
} -result 1

cleanupTests
