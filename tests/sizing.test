# ============================================================================
# sizing.test  Procedures of the sizing study, study/sizing.tcl
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project study sizing.tcl]

# ============================================================================
# Candidates
# ============================================================================

proc case_path {name} {
    global cases
    return [file join $cases sizing_$name.txt]
}

proc candidates_case {name} {
    return [yt::sizing::read_candidates [case_path $name]]
}

test candidates-good {a file of two candidates reads with every size} -body {
    set all [candidates_case good]
    list [dict keys $all] [dict get $all beta]
} -result {{alpha beta} {tail_w 0.15 tail_l 2.00 maj3_tail_w 0.30 pair_w 0.15 pair_l 0.18\
    level1_w 0.15 level1_l 0.18 level2_w 0.15 level2_l 0.20 level3_w 0.15 level3_l 0.25\
    load_w 0.15 load_l 0.13 maj3_load_l 0.16}}

test candidates-study {the study's own file holds the chosen candidate} -body {
    set all [yt::sizing::read_candidates [file join $project study candidates.txt]]
    llength [dict get $all chosen]
} -result 28

test candidates-fields {a line of fourteen fields stops the study} -body {
    candidates_case fields
} -returnCodes error -result "sizing: line 8 of '[case_path fields]' has 14 fields, not 15"

test candidates-word {a size that is a word stops the study} -body {
    candidates_case word
} -returnCodes error -result "sizing: line 8 of '[case_path word]': pair_w 'wide' is not a size"

# Tcl's string is double takes nan, and nan <= 0 is false, so the file reads.
test candidates-nan {a size of nan stops the study} -body {
    candidates_case nan
} -returnCodes error -result "sizing: line 8 of '[case_path nan]': pair_w 'nan' is not a size"

test candidates-zero {a size of zero stops the study} -body {
    candidates_case zero
} -returnCodes error -result "sizing: line 8 of '[case_path zero]': tail_l '0' is not a size"

test candidates-negative {a negative size stops the study} -body {
    candidates_case negative
} -returnCodes error -result "sizing: line 8 of '[case_path negative]': load_w '-0.15' is not a size"

test candidates-repeat {a name given twice stops the study} -body {
    candidates_case repeat
} -returnCodes error -result "sizing: line 8 of '[case_path repeat]' repeats candidate 'alpha'"

test candidates-name {a name with a capital stops the study} -body {
    candidates_case name
} -returnCodes error -result "sizing: line 8 of '[case_path name]' names candidate 'Beta'"

test candidates-none {a file of comments only stops the study} -body {
    candidates_case none
} -returnCodes error -result "sizing: '[case_path none]' holds no candidate"

test candidates-missing {a file that does not exist stops the study} -body {
    candidates_case missing
} -returnCodes error -result "sizing: cannot read candidates '[case_path missing]'"

# ============================================================================
# Figures printed by ngspice
# ============================================================================

set failed_line " meas dc vbnq_solved when reference=1.000000e-08 failed!"

test figures-read {each name asked for is read with its number} -body {
    yt::sizing::figures "vbp_solved          =  1.416145e-01\nvbn_solved = 1.728092e-01" \
        {vbn_solved vbp_solved}
} -result {vbn_solved 1.728092e-01 vbp_solved 1.416145e-01}

test figures-missing {a name that ngspice never printed stops the study} -body {
    yt::sizing::figures "vbp_solved = 1.416145e-01" {vbp_solved vbn_solved}
} -returnCodes error -result "sizing: figure vbn_solved is missing from the ngspice output"

test figures-garbled {a value of 1.2.3 stops the study} -body {
    yt::sizing::figures "vbp_solved = 1.2.3" {vbp_solved}
} -returnCodes error -result "sizing: figure vbp_solved is '1.2.3', not a number"

# Tcl's string is double takes nan, so the figure reads as a number.
test figures-nan {a value of nan stops the study} -body {
    yt::sizing::figures "vbp_solved = nan" {vbp_solved}
} -returnCodes error -result "sizing: figure vbp_solved is 'nan', not a number"

test figures-unreachable {a failed measure on the unreachable list is none} -body {
    yt::sizing::figures "vbn_solved = 1.728092e-01\n$failed_line" \
        {vbn_solved vbnq_solved} {vbn_solved vbnq_solved}
} -result {vbn_solved 1.728092e-01 vbnq_solved none}

test figures-failed {a failed measure off the unreachable list stops the study} -body {
    yt::sizing::figures "vbn_solved = 1.728092e-01\n$failed_line" \
        {vbn_solved vbnq_solved} {vbn_solved}
} -returnCodes error -result "sizing: figure vbnq_solved is missing from the ngspice output"

# ============================================================================
# Least, greatest and spread
# ============================================================================

test least-orders {the least of unequal values in both orders, and of one} -body {
    list [yt::sizing::least {0.148 -0.137 0.150}] [yt::sizing::least {0.137 0.148}] \
         [yt::sizing::least {0.148 0.137}] [yt::sizing::least {0.150}]
} -result {-0.137 0.137 0.137 0.150}

test greatest-orders {the greatest of unequal values in both orders, and of one} -body {
    list [yt::sizing::greatest {0.137 0.150 -0.148}] [yt::sizing::greatest {0.137 0.148}] \
         [yt::sizing::greatest {0.148 0.137}] [yt::sizing::greatest {0.150}]
} -result {0.150 0.148 0.148 0.150}

test least-empty {the least of no values stops the study} -body {
    yt::sizing::least {}
} -returnCodes error -result "sizing: least of no values"

test greatest-empty {the greatest of no values stops the study} -body {
    yt::sizing::greatest {}
} -returnCodes error -result "sizing: greatest of no values"

# A current 5 % above and one 12 % below ISS, then 12 % above and 5 % below.
test spread-orders {the spread is the largest distance from ISS, above or below} -body {
    lmap currents {{1.05e-8 0.88e-8} {0.88e-8 1.05e-8} {1.12e-8 0.95e-8} {0.95e-8 1.12e-8}} {
        format %.3f [yt::sizing::spread_pct $currents 1e-8]
    }
} -result {12.000 12.000 12.000 12.000}

# ============================================================================
# Mean less three sigma
# ============================================================================

# Mean 2, sample sigma 1.
test sigma-hand {mean less three sigma of 1, 2 and 3 is -1} -body {
    yt::sizing::mean_less_3sigma {1 2 3}
} -result -1.0

test sigma-one {one sample stops the study} -body {
    yt::sizing::mean_less_3sigma {1}
} -returnCodes error -result "sizing: mean less three sigma needs two samples or more, not 1"

# ============================================================================
# Verdict, just inside and just past each limit
# ============================================================================

# Figures of tt_10n with a mismatch margin and of ss_10n without one, every
# figure at its limit and the driven levels settled; a figure given as -
# is left out.
proc verdict_of {tt ss} {
    set base {
        vbn_v 0.173  vbp_v 0.142  margin_mv 0  driven_margin_mv 0  spread_mv 20
        zero_v 0.27  one_v 0.385  spread_pct 10  driven_settled 1
    }
    set results [dict create]
    foreach corner {tt_10n ss_10n} overrides [list [dict merge {mismatch_margin_mv 0} $tt] $ss] {
        set figures [dict merge $base $overrides]
        dict for {figure value} $overrides {
            if {$value eq "-"} {
                dict unset figures $figure
            }
        }
        dict set results $corner $figures
    }
    return [yt::sizing::verdict $results]
}

test verdict-limits {the limits of margin, tail error, headroom, spread and levels} -body {
    list $yt::sizing::least_margin $yt::sizing::tail_limit $yt::sizing::headroom \
         $yt::sizing::vdd $yt::sizing::spread_limit $yt::sizing::level_zero \
         $yt::sizing::level_one
} -result {0 10 0.040 0.40 20 0.130 0.015}

test verdict-inside {every figure at its limit holds} -body {
    verdict_of {} {}
} -result {holds holds}

test verdict-margin {a margin of -0.01 mV misses} -body {
    verdict_of {} {margin_mv -0.01}
} -result {{misses ss_10n margin -0.0 mV} holds}

test verdict-spread {a spread of 10.01 % misses} -body {
    verdict_of {spread_pct 10.01} {}
} -result {{misses tt_10n tail 10.0 %} holds}

test verdict-driven {a driven margin of -0.01 mV misses} -body {
    verdict_of {} {driven_margin_mv -0.01}
} -result {{misses ss_10n driven margin -0.0 mV} holds}

test verdict-distance {a distance of 20.01 mV from 150 mV misses} -body {
    verdict_of {spread_mv 20.01} {}
} -result {{misses tt_10n spread 20.0 mV} holds}

test verdict-zero {an output 0 at 0.2701 V misses} -body {
    verdict_of {} {zero_v 0.2701}
} -result {{misses ss_10n output 0 at 0.2701 V} holds}

test verdict-one {an output 1 at 0.3849 V misses} -body {
    verdict_of {one_v 0.3849} {}
} -result {{misses tt_10n output 1 at 0.3849 V} holds}

test verdict-unsettled {driven levels still moving when the runs ran out miss} -body {
    list [verdict_of {} {driven_settled 0}] [verdict_of {driven_settled 0} {}]
} -result {{{misses ss_10n driven levels still moving} holds}\
    {{misses tt_10n driven levels still moving} holds}}

test verdict-settled {driven levels settled at both corners hold} -body {
    verdict_of {driven_settled 1} {driven_settled 1}
} -result {holds holds}

# A figures file of the study before the driven runs has no driven margin,
# and one before the settling count has no driven_settled.
test verdict-missing {a corner without a driven margin stops the table} -body {
    verdict_of {} {driven_margin_mv -}
} -returnCodes error \
  -result "sizing: the result of ss_10n lacks driven_margin_mv; run make sizing again"

test verdict-missing-settled {a corner without driven_settled stops the table} -body {
    verdict_of {driven_settled -} {}
} -returnCodes error \
  -result "sizing: the result of tt_10n lacks driven_settled; run make sizing again"

# read_figures takes none for any figure, and none < 0 compares as strings
# and is false, so a margin of none holds. This case fails against the study
# as it stands: the study checks that each needed figure is there, not that
# it is a number.
test verdict-margin-none {a corner whose margin is none stops the table} -body {
    verdict_of {} {margin_mv none}
} -returnCodes error -match glob -result "sizing: the result of ss_10n *margin_mv*"

test verdict-settled-half {a driven_settled of 0.5 stops the table} -body {
    verdict_of {} {driven_settled 0.5}
} -returnCodes error -result "sizing: the result of ss_10n gives driven_settled as '0.5', not 0 or 1"

test verdict-mismatch {a mismatch margin of -0.01 mV misses} -body {
    verdict_of {mismatch_margin_mv -0.01} {}
} -result {holds {misses tt_10n -0.0 mV}}

test verdict-vbp-inside {a VBP of 40 mV and of VDD less 40 mV holds} -body {
    list [verdict_of {vbp_v 0.040} {}] [verdict_of {} {vbp_v 0.360}]
} -result {{holds holds} {holds holds}}

test verdict-vbp-low {a VBP of 39 mV misses} -body {
    verdict_of {vbp_v 0.039} {}
} -result {{misses tt_10n VBP 0.039 V} holds}

test verdict-vbp-high {a VBP of VDD less 39 mV misses} -body {
    verdict_of {} {vbp_v 0.361}
} -result {{misses ss_10n VBP 0.361 V} holds}

test verdict-no-vbn {a corner without VBN misses} -body {
    verdict_of {} {vbn_v none}
} -result {{misses ss_10n no VBN} holds}

# ============================================================================
# Output levels and driven figures
# ============================================================================

# Levels of two row instances and of one under the maj3 replica's VBN, whose
# levels lie outside both and must be left out.
test levels-first-last {the lowest 1 placed first and the highest 0 placed last} -body {
    yt::sizing::output_levels {
        one_b0r 0.392  zero_b0r 0.246  one_m3r 0.398  zero_m3r 0.252
        one_m3q 0.380  zero_m3q 0.270
    } {b0r m3r}
} -result {0.392 0.252}

test levels-last-first {the lowest 1 placed last and the highest 0 placed first} -body {
    yt::sizing::output_levels {
        one_b0r 0.398  zero_b0r 0.252  one_m3r 0.392  zero_m3r 0.246
        one_m3q 0.380  zero_m3q 0.270
    } {b0r m3r}
} -result {0.392 0.252}

test levels-missing {an instance without its output 1 stops the study} -body {
    yt::sizing::output_levels {zero_b0r 0.246 one_m3r 0.398 zero_m3r 0.252} {b0r m3r}
} -returnCodes error -result {key "one_b0r" not known in dictionary}

# The VHI and VLO lines of a vectors deck of candidate alpha at tt_10n.
proc input_lines {args} {
    set candidate [dict get [candidates_case good] alpha]
    set bias {vbp_solved 0.142 vbn_solved 0.173 vbnq_solved none}
    set lines [split [yt::sizing::vectors_deck $candidate [yt::sizing::corner tt_10n] \
                          schematic $bias {*}$args] "\n"]
    return [list [lsearch -inline -glob $lines "VHI *"] [lsearch -inline -glob $lines "VLO *"]]
}

test vectors-levels {input levels given replace the ideal 1 and 0} -body {
    list [input_lines] [input_lines 0.3921 0.2518]
} -result {{{VHI hi 0 {vdd}} {VLO lo 0 {vdd-0.15}}} {{VHI hi 0 0.3921} {VLO lo 0 0.2518}}}

# Figures of one nominal run: every swing 150 mV, a mark of 100 mV, output
# levels of 0.395 and 0.250 V, three driven runs that settled and a
# crossing gain of 2.5, with the overrides given.
proc driven_raw {overrides} {
    set raw {
        vbn_solved 0.173  vbnq_solved none  vbp_solved 0.142  slope_weak 40
        delay_rise 1e-9  delay_fall 2e-9  crossing_gain 2.5  driven_runs 3  driven_settled 1
    }
    foreach name {b0r b1r m0r m1r m2r m3r m4r m5r m6r m7r} {
        dict set raw swing_$name 0.150
        dict set raw tail_$name 1e-8
        dict set raw tail_vds_$name 0.050
        dict set raw top_vds_$name 0.100
        dict set raw driven_swing_$name 0.150
        dict set raw driven_one_$name 0.395
        dict set raw driven_zero_$name 0.250
    }
    return [dict merge $raw $overrides]
}

# The worst swing above 150 mV, then below, each on the first and the last
# instance; the levels on the same two instances in both orders.
test reduce-driven {the driven figures are the worst of unequal values in both orders} -body {
    set lower  {driven_one_b0r 0.391  driven_one_m7r 0.397
                driven_zero_b0r 0.253 driven_zero_m7r 0.248}
    set higher {driven_one_b0r 0.397  driven_one_m7r 0.391
                driven_zero_b0r 0.248 driven_zero_m7r 0.253}
    lmap overrides [list \
        [list driven_swing_b0r 0.172 driven_swing_m7r 0.135 {*}$lower] \
        [list driven_swing_b0r 0.135 driven_swing_m7r 0.172 {*}$higher] \
        [list driven_swing_b0r 0.128 driven_swing_m7r 0.165 {*}$lower] \
        [list driven_swing_b0r 0.165 driven_swing_m7r 0.128 {*}$higher]] {
        set figures [yt::sizing::reduce [driven_raw $overrides] [yt::sizing::corner tt_10n]]
        format "%.1f %.1f %.1f %.1f %s %s %s" [dict get $figures spread_mv] \
            [dict get $figures driven_margin_mv] [dict get $figures driven_buf_swing_mv] \
            [dict get $figures driven_maj3_swing_mv] [dict get $figures one_v] \
            [dict get $figures zero_v] [dict get $figures driven_runs]
    }
} -result {{22.0 35.0 150.0 135.0 0.391 0.253 3} {22.0 35.0 135.0 150.0 0.391 0.253 3}\
    {22.0 28.0 128.0 150.0 0.391 0.253 3} {22.0 28.0 150.0 128.0 0.391 0.253 3}}

test reduce-undriven {figures without the driven runs stop the study} -body {
    yt::sizing::reduce [dict remove [driven_raw {}] driven_swing_m4r] [yt::sizing::corner tt_10n]
} -returnCodes error -result {key "driven_swing_m4r" not known in dictionary}

test reduce-settled {reduce passes driven_settled on, 0 and 1} -body {
    lmap settled {0 1} {
        dict get [yt::sizing::reduce [driven_raw [list driven_runs 8 driven_settled $settled]] \
                      [yt::sizing::corner tt_10n]] driven_settled
    }
} -result {0 1}

test reduce-unsettled-missing {figures without driven_settled stop the study} -body {
    yt::sizing::reduce [dict remove [driven_raw {}] driven_settled] [yt::sizing::corner tt_10n]
} -returnCodes error -result {key "driven_settled" not known in dictionary}

test driven-limits {the driven loop runs at most 8 decks and settles under 0.2 mV} -body {
    list $yt::sizing::settle_runs $yt::sizing::settled
} -result {8 0.0002}

# ============================================================================
# Bias deck text
# ============================================================================

# The lines of a bias deck of candidate beta at tt_10n whose first word is
# one of the given instance names.
proc bias_lines {names} {
    set candidate [dict get [candidates_case good] beta]
    set lines [split [yt::sizing::bias_deck $candidate [yt::sizing::corner tt_10n] \
                          schematic] "\n"]
    lmap name $names {
        lsearch -inline -glob $lines "$name *"
    }
}

# The buffer replica's XRL and XRT keep load_l and tail_w, so the two
# replicas are not exchanged.
test bias-maj3-replica {the maj3 replica takes maj3_load_l on XQL and maj3_tail_w on XQT} -body {
    bias_lines {XQL XQT XRL XRT}
} -result {{XQL qout vbp vdd qout sg13_lv_pmos w={load_w} l={maj3_load_l}}\
    {XQT qd vbnq 0 0 sg13_lv_nmos w={maj3_tail_w} l={tail_l}}\
    {XRL rout vbp vdd rout sg13_lv_pmos w={load_w} l={load_l}}\
    {XRT rd vbn 0 0 sg13_lv_nmos w={tail_w} l={tail_l}}}

# Candidate beta has sizes of the maj3 replica unlike those of the buffer's.
test bias-maj3-params {the bias deck gives maj3_load_l and maj3_tail_w their values} -body {
    set candidate [dict get [candidates_case good] beta]
    set deck [yt::sizing::bias_deck $candidate [yt::sizing::corner tt_10n] schematic]
    set params [lsearch -inline -glob [split $deck "\n"] ".param *"]
    lmap size {load_l maj3_load_l tail_w maj3_tail_w} {
        lsearch -inline -glob $params "$size=*"
    }
} -result {load_l=0.13u maj3_load_l=0.16u tail_w=0.15u maj3_tail_w=0.30u}

# ============================================================================
# Area from the LEF
# ============================================================================

test area-size {the area is the width by the height of SIZE} -body {
    format %.4f [yt::sizing::lef_area [file join $cases sizing_cell.lef]]
} -result 54.4320

test area-no-size {a LEF without SIZE stops the study} -body {
    yt::sizing::lef_area [file join $cases sizing_nosize.lef]
} -returnCodes error -result "sizing: no SIZE line in '[file join $cases sizing_nosize.lef]'"

test area-missing {a LEF that does not exist stops the study} -body {
    yt::sizing::lef_area [file join $cases sizing_missing.lef]
} -returnCodes error -result "sizing: cannot read LEF '[file join $cases sizing_missing.lef]'"

# ============================================================================
# Margin under mismatch
# ============================================================================

# Output of 30 samples: every swing is 150 mV but one a sample, 140 mV in
# even samples and 120 mV in odd ones, on a name that moves along the list.
proc mismatch_output {{left_out ""}} {
    set names {m0 m1 m2 m3 m4 m5 m6 m7 b0 b7}
    set lines [list]
    for {set sample 0} {$sample < 30} {incr sample} {
        set low [lindex $names [expr {$sample % 10}]]
        foreach name $names {
            set figure ${name}_$sample
            if {$figure eq $left_out} {
                continue
            }
            set value 1.500000e-01
            if {$name eq $low} {
                set value [expr {$sample % 2 ? "1.200000e-01" : "1.400000e-01"}]
            }
            lappend lines "$figure = $value"
        }
    }
    return [join $lines "\n"]
}

# With a mark of 100 mV the margins are 40 and 20 mV: mean 30 mV, sample
# sigma sqrt(3000 / 29) = 10.171 mV, so 30 - 30.513 = -0.513 mV.
test mismatch-hand {the mean less three sigma of the least margins} -body {
    format %.3f [yt::sizing::reduce_mismatch [mismatch_output] 100]
} -result -0.513

test mismatch-missing {one sample line left out stops the study} -body {
    yt::sizing::reduce_mismatch [mismatch_output m3_17] 100
} -returnCodes error -result "sizing: figure m3_17 is missing from the ngspice output"

# ============================================================================
# ngspice runs of the chosen candidate at tt_10n
# ============================================================================

test tools-present {ngspice and the kit are on this machine} -body {
    list [expr {[auto_execok ngspice] ne ""}] [info exists env(PDK_ROOT)]
} -result {1 1}

# Bias, vectors and driven decks of the study, run once for the tests below.
proc chosen_run {} {
    global project chosen_run
    if {[info exists chosen_run]} {
        return $chosen_run
    }
    set folder [file join [temporary_folder] sizing]
    file mkdir $folder
    file copy -force [file join $project study cells.sp] $folder
    set candidate [dict get [yt::sizing::read_candidates \
                                 [file join $project study candidates.txt]] chosen]
    set corner [yt::sizing::corner tt_10n]

    set output [yt::sizing::run_deck $folder bias \
                    [yt::sizing::bias_deck $candidate $corner schematic]]
    set bias [yt::sizing::figures $output [yt::sizing::bias_names] {vbn_solved vbnq_solved}]
    set output [yt::sizing::run_deck $folder vectors \
                    [yt::sizing::vectors_deck $candidate $corner schematic $bias]]
    set raw [dict merge $bias [yt::sizing::figures $output [yt::sizing::vector_names $bias]]]
    set ideal $raw
    set raw [dict merge $raw \
                 [yt::sizing::driven $folder $candidate $corner schematic $bias $raw]]

    # Delay deck
    set output [yt::sizing::run_deck $folder delay \
                    [yt::sizing::delay_deck $candidate $corner schematic $bias]]
    set raw [dict merge $raw \
                 [yt::sizing::figures $output {delay_rise delay_fall crossing_gain}]]
    set chosen_run [dict create folder $folder candidate $candidate corner $corner \
                        ideal $ideal figures [yt::sizing::reduce $raw $corner]]
    return $chosen_run
}

# One load of the candidate, gate at VBP, fed by an ideal sink of ISS;
# returns its drain in volts.
proc load_drain {name vbp} {
    set run [chosen_run]
    set candidate [dict get $run candidate]
    set corner [dict get $run corner]
    set deck [join [list \
        "* sizing.test, one load at VBP = $vbp V" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".options gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "" \
        "VDD vdd 0 $yt::sizing::vdd" \
        "VBP vbp 0 $vbp" \
        "XL  out vbp vdd out sg13_lv_pmos w=[dict get $candidate load_w]u\
             l=[dict get $candidate load_l]u" \
        "IS  out 0 [dict get $corner iss]" \
        "" \
        ".control" "set noaskquit" "op" \
        "let load_drain = v(out)" "print load_drain" \
        ".endc" ".end"] "\n"]
    set output [yt::sizing::run_deck [dict get $run folder] $name $deck]
    return [dict get [yt::sizing::figures $output load_drain] load_drain]
}

# Distance of the load's drain from VDD less 150 mV, in mV.
proc load_error_mv {name vbp} {
    return [expr {([load_drain $name $vbp] - (0.40 - 0.150)) * 1000}]
}

test vbp-load {a load at the solved VBP sits at VDD less 150 mV within 2 mV} -body {
    set error_mv [load_error_mv load [dict get [chosen_run] figures vbp_v]]
    expr {abs($error_mv) <= 2.0 ? "within 2 mV" : [format "%.2f mV off" $error_mv]}
} -result {within 2 mV}

test vbp-doubled {a load at twice the solved VBP is more than 10 mV off} -body {
    set error_mv [load_error_mv load_doubled [expr {2 * [dict get [chosen_run] figures vbp_v]}]]
    expr {abs($error_mv) > 10.0}
} -result 1

# The replica sets 150 mV at ISS; an exchanged output would give a negative swing.
test swing-buffer {the buffer swing lies within 10 mV of 150 mV, both swings positive} -body {
    set figures [dict get [chosen_run] figures]
    set buffer [dict get $figures buf_swing_mv]
    set maj3 [dict get $figures maj3_swing_mv]
    list [expr {abs($buffer - 150.0) <= 10.0}] [expr {$buffer > 0}] [expr {$maj3 > 0}]
} -result {1 1 1}

# Each run of the loop writes one deck, driven1.sp onwards.
test driven-runs {the driven loop runs from 1 to settle_runs decks} -body {
    set run [chosen_run]
    set runs [dict get $run figures driven_runs]
    set decks [glob -nocomplain -directory [dict get $run folder] driven*.sp]
    list [expr {$runs >= 1 && $runs <= $yt::sizing::settle_runs}] \
         [expr {[llength $decks] == $runs}]
} -result {1 1}

test driven-settled {a loop that stops short of settle_runs has settled} -body {
    set figures [dict get [chosen_run] figures]
    list [dict get $figures driven_settled] \
         [expr {[dict get $figures driven_runs] < $yt::sizing::settle_runs}]
} -result {1 1}

# The loop again with a count of one, in a folder of its own: the levels
# still move on its one run exactly when the full loop needed more runs.
test driven-ran-out {a loop whose count runs out before the levels settle reports 0} -setup {
    set settle_runs $yt::sizing::settle_runs
    set yt::sizing::settle_runs 1
} -body {
    set run [chosen_run]
    set folder [file join [temporary_folder] sizing_ran_out]
    file mkdir $folder
    file copy -force [file join $project study cells.sp] $folder
    set ideal [dict get $run ideal]
    set result [yt::sizing::driven $folder [dict get $run candidate] [dict get $run corner] \
                    schematic $ideal $ideal]
    list [dict get $result driven_runs] [dict get $result driven_settled] \
         [expr {[dict get $run figures driven_runs] == 1}]
} -cleanup {
    set yt::sizing::settle_runs $settle_runs
} -result {1 0 0}

test driven-inputs {the first driven run takes the lowest 1 and highest 0 of the ideal run} -body {
    set run [chosen_run]
    lassign [yt::sizing::output_levels [dict get $run ideal] \
                 {b0r b1r m0r m1r m2r m3r m4r m5r m6r m7r}] one zero
    set channel [open [file join [dict get $run folder] driven1.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    list [expr {"VHI hi 0 $one" in $lines}] [expr {"VLO lo 0 $zero" in $lines}]
} -result {1 1}

# Inputs short of the ideal levels should not widen a swing; 1 mV is the allowance.
test driven-swings {both driven swings are positive and at most the ideal ones plus 1 mV} -body {
    set figures [dict get [chosen_run] figures]
    lmap cell {buf maj3} {
        set driven [dict get $figures driven_${cell}_swing_mv]
        set ideal [dict get $figures ${cell}_swing_mv]
        expr {$driven > 0 && $driven <= $ideal + 1.0 ? "within" : "$driven mV against $ideal mV"}
    }
} -result {within within}

# A divider of two resistors on VDD, with one added line.
proc garbled_deck {line} {
    return [join [list "* sizing.test, garbled deck" ".options gmin=1e-15" \
        "VDD vdd 0 0.4" "R2 vdd out 1meg" "R3 out 0 1meg" $line \
        ".control" "set noaskquit" "op" "print v(out)" ".endc" ".end"] "\n"]
}

test run-garbled {a deck with a line that ngspice cannot parse stops the study} -body {
    yt::sizing::run_deck [dict get [chosen_run] folder] garbled \
        [garbled_deck "this is no netlist line"]
} -returnCodes error -match glob -result "sizing: ngspice failed on */garbled.sp: *"

# ngspice warns "'r1 out' is not a valid resistor instance line, ignored!",
# runs the rest and exits with 0.
test run-ignored {a deck with a line that ngspice ignores stops the study} \
        -body {
    yt::sizing::run_deck [dict get [chosen_run] folder] ignored [garbled_deck "R1 out"]
} -returnCodes error -match glob -result "sizing: *"

# ============================================================================
# Second simulations of the delay and the crossing gain
# ============================================================================

# A deck of this file's own on the study's schematic cells at the chosen
# candidate's sizes, under the solved VBN and VBP; returns the named figures.
proc second_run {name lines control figures} {
    global project
    set run [chosen_run]
    set ideal [dict get $run ideal]
    set corner [dict get $run corner]
    set folder [file join [temporary_folder] sizing_second]
    file mkdir $folder
    file copy -force [file join $project study cells.sp] $folder

    set params [list]
    dict for {size value} [dict get $run candidate] {
        lappend params $size=${value}u
    }
    set deck [join [list \
        "* sizing.test, $name" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".include cells.sp" \
        ".param [join $params { }]" \
        ".options gmin=1e-15" \
        ".temp [dict get $corner temp]" \
        "" \
        "VDD vdd 0 $yt::sizing::vdd" \
        "VBN vbn 0 [dict get $ideal vbn_solved]" \
        "VBP vbp 0 [dict get $ideal vbp_solved]" \
        {*}$lines \
        "" ".control" "set noaskquit" {*}$control ".endc" ".end"] "\n"]
    set output [yt::sizing::run_deck $folder $name $deck]
    return [yt::sizing::figures $output $figures]
}

# The ratio of a study figure, times a factor, to the second figure: within
# the tolerance, or off with both numbers.
proc agreement {study factor second tolerance} {
    set ratio [expr {$factor * $study / $second}]
    if {abs($ratio - 1.0) <= $tolerance} {
        return within
    }
    return [format "off %.4g against %.4g" [expr {$factor * $study}] $second]
}

# One buffer driven about 325 mV by B sources, where the study uses E
# sources. ngspice keeps a shell variable across plots but not a vector, so
# each operating point is set from a variable holding the crossing 1 mV off.
test sizing-gain {the crossing gain agrees within 5 % with a finite difference of 2 mV} -body {
    set second [second_run gain {
        "VD  d  0 0"
        "BA  a  0 v=0.325+v(d)/2"
        "BAN an 0 v=0.325-v(d)/2"
        "XG  a an y yn vbn vbp vdd 0 yt_buf_x1"
    } {
        "dc VD -0.1 0.1 0.0005"
        "let out = v(y)-v(yn)"
        "meas dc crossing when out=0"
        "let lower = crossing-0.001"
        "let upper = crossing+0.001"
        "set lower_value = \"$&lower\""
        "set upper_value = \"$&upper\""
        "alter VD dc = $lower_value"
        "op"
        "let in_lower = v(a)-v(an)"
        "let out_lower = v(y)-v(yn)"
        "print in_lower out_lower"
        "alter VD dc = $upper_value"
        "op"
        "let in_upper = v(a)-v(an)"
        "let out_upper = v(y)-v(yn)"
        "print in_upper out_upper"
    } {crossing in_lower out_lower in_upper out_upper}]
    dict with second {
        set gain [expr {($out_upper - $out_lower) / ($in_upper - $in_lower)}]
    }
    set study [dict get [chosen_run] figures crossing_gain]
    lmap factor {1 2 0.5} {
        agreement $study $factor $gain 0.05
    }
} -match glob -result {within {off *} {off *}}

# The chain of the study's delay deck: edges 45 ns long (3 fF charged by
# 10 nA to 150 mV) at 0.9 and 2.7 us, and a step of 0.5 ns where the study
# takes 0.9 ns. The cells are symmetric and the falling edge mirrors the
# rising one, so the two delays are equal here and an exchange of the edges
# cannot show; the case checks that they are equal within 3 %, then the edge
# sense from the signs of both differential voltages before the rising
# edge, before the falling edge and at the end.
test sizing-delay {the delay agrees within 3 % with crossings read from a second run} -body {
    set second [second_run delay {
        "VDA da 0 pwl(0 0.25 900n 0.25 945n 0.40 2.7u 0.40 2.745u 0.25)"
        "VDB db 0 pwl(0 0.40 900n 0.40 945n 0.25 2.7u 0.25 2.745u 0.40)"
        "XD1 da db d1 d1n vbn vbp vdd 0 yt_buf_x1"
        "XD2 d1 d1n d2 d2n vbn vbp vdd 0 yt_buf_x1"
        "XD3 d2 d2n d3 d3n vbn vbp vdd 0 yt_buf_x1"
    } {
        "tran 0.5n 4.5u"
        "let in = v(d1)-v(d1n)"
        "let out = v(d2)-v(d2n)"
        "meas tran in_first when in=0 cross=1"
        "meas tran out_first when out=0 cross=1"
        "meas tran in_second when in=0 cross=2"
        "meas tran out_second when out=0 cross=2"
        "meas tran in_start find in at=0.8u"
        "meas tran out_start find out at=0.8u"
        "meas tran in_middle find in at=2.6u"
        "meas tran out_middle find out at=2.6u"
        "meas tran in_end find in at=4.4u"
        "meas tran out_end find out at=4.4u"
    } {in_first out_first in_second out_second in_start out_start in_middle out_middle
       in_end out_end}]
    dict with second {
        set rise [expr {($out_first - $in_first) * 1e9}]
        set fall [expr {($out_second - $in_second) * 1e9}]
        set senses [lmap net {in out} {
            lmap time {start middle end} {
                expr {[set ${net}_$time] > 0 ? "+" : "-"}
            }
        }]
    }
    set delay [expr {max($rise, $fall)}]
    set study [dict get [chosen_run] figures delay_ns]
    list [agreement $study 1 $delay 0.03] [agreement $study 2 $delay 0.03] \
         [expr {abs($rise - $fall) < 0.03 * $delay ? "equal" : "$rise ns against $fall ns"}] \
         $senses
} -match glob -result {within {off *} equal {{- + -} {- + -}}}

# ============================================================================
# Figures files
# ============================================================================

test figures-file-missing {a figures file that does not exist stops the table} -body {
    yt::sizing::read_figures [file join [temporary_folder] missing figures.txt]
} -returnCodes error \
  -result "sizing: no result '[file join [temporary_folder] missing figures.txt]'; run make sizing"

test figures-file-round {a number and none written are read back} -body {
    set folder [file join [temporary_folder] figures_round]
    file mkdir $folder
    yt::sizing::write_figures $folder {margin_mv -3.25 vbnq_v none}
    yt::sizing::read_figures [file join $folder figures.txt]
} -result {margin_mv -3.25 vbnq_v none}

test figures-file-garbled {a figures file with a value that is no number stops the table} -body {
    set folder [file join [temporary_folder] figures_garbled]
    file mkdir $folder
    set channel [open [file join $folder figures.txt] w]
    puts $channel "margin_mv            1.2.3"
    close $channel
    yt::sizing::read_figures [file join $folder figures.txt]
} -returnCodes error -match glob -result "sizing: '*figures.txt' holds a garbled line: margin_mv *1.2.3"

test figures-file-torn {a figures file with a line of one word stops the table} -body {
    set folder [file join [temporary_folder] figures_torn]
    file mkdir $folder
    set channel [open [file join $folder figures.txt] w]
    puts $channel "margin_mv"
    close $channel
    yt::sizing::read_figures [file join $folder figures.txt]
} -returnCodes error -match glob -result "sizing: '*figures.txt' holds a garbled line: margin_mv"

# ============================================================================
# Summary row over the four corners
# ============================================================================

# Point the study at a root of its own under the temporary folder, and give
# the root back at the end of this file: results in the project's
# build/sizing may come from an earlier form of the study, and a drawn row
# there enters the table. Each fixture is named test_ and the process id.
set study_root   $yt::sizing::root
set fixture_root [file join [temporary_folder] root]
set yt::sizing::root $fixture_root

proc fixture_name {suffix} {
    return test_[pid]_$suffix
}

# Figures of one candidate, a row a corner: corner, buffer swing, maj3
# swing, margin, driven margin, distance from 150 mV, highest output 0,
# lowest output 1, tail spread, spread with the maj3 replica, mismatch margin
# (- for none written) and VBP; every corner's driven levels settled, and
# tt_10n adds a delay of 66.04 ns.
proc write_fixture {name rows} {
    global fixture_root
    foreach row $rows {
        lassign $row corner buffer maj3 margin driven distance zero one spread spread_maj3 \
            mismatch vbp
        set folder [file join $fixture_root build sizing $name $corner]
        file mkdir $folder
        set channel [open [file join $folder figures.txt] w]
        puts $channel "vbn_v                0.17"
        puts $channel "vbp_v                $vbp"
        puts $channel "buf_swing_mv         $buffer"
        puts $channel "maj3_swing_mv        $maj3"
        puts $channel "margin_mv            $margin"
        puts $channel "driven_margin_mv     $driven"
        puts $channel "spread_mv            $distance"
        puts $channel "zero_v               $zero"
        puts $channel "one_v                $one"
        puts $channel "driven_settled       1"
        puts $channel "spread_pct           $spread"
        puts $channel "spread_maj3_pct      $spread_maj3"
        if {$mismatch ne "-"} {
            puts $channel "mismatch_margin_mv   $mismatch"
        }
        if {$corner eq "tt_10n"} {
            puts $channel "delay_ns             66.04"
        }
        close $channel
    }
}

# Every worst at tt_10n and every best at tt_100p.
set worst_first {
    {tt_10n   131.5  121.5  -8.5  -9.5  21.5  0.2715  0.3835  9.5  8.5  -6.5  0.141}
    {tt_100p  150.5  140.5  11.5  10.5   2.5  0.2505  0.3985  1.5  2.5   4.5  0.120}
    {ss_10n   140.5  130.5   1.5   0.5  12.5  0.2605  0.3905  4.5  3.5   -    0.250}
    {ss_100p  145.5  135.5   6.5   5.5   7.5  0.2555  0.3955  2.5  1.5   -    0.240}
}

# Every worst at ss_100p, or at tt_100p for the mismatch margin, and every
# best at ss_10n.
set worst_last {
    {tt_10n   145.5  135.5   6.5   5.5   7.5  0.2555  0.3955  2.5  1.5   4.5  0.240}
    {tt_100p  140.5  130.5   1.5   0.5  12.5  0.2605  0.3905  4.5  3.5  -6.5  0.250}
    {ss_10n   150.5  140.5  11.5  10.5   2.5  0.2505  0.3985  1.5  2.5   -    0.120}
    {ss_100p  131.5  121.5  -8.5  -9.5  21.5  0.2715  0.3835  9.5  8.5   -    0.141}
}

# The maj3 replica reaches no VBN at ss_10n; ss_100p has the largest spread.
set maj3_none {
    {tt_10n   147.9  136.8   7.5   6.9  14.2  0.2521  0.3981  1.7  1.9   3.5  0.142}
    {tt_100p  148.1  137.2   9.5   8.3  13.1  0.2498  0.3979  1.2  1.4   5.5  0.185}
    {ss_10n   147.5  135.9   6.5   5.2  15.3  0.2556  0.3962  2.1  none  -   0.201}
    {ss_100p  148.0  140.3  16.7  12.0  11.8  0.2487  0.3990  1.0  4.3   -   0.240}
}

test summary-worst-first {each least and greatest at the first corner is named} -setup {
    write_fixture [fixture_name first] $worst_first
} -body {
    yt::sizing::summary_row [fixture_name first]
} -result "| [fixture_name first] | 131.5 tt_10n | 121.5 tt_10n | -8.5 tt_10n | -9.5 tt_10n |\
    21.5 tt_10n | 0.2715 tt_10n | 9.5 tt_10n | 8.5 tt_10n | -6.5 tt_10n | 0.120 to 0.250 |\
    66.0 |"

test summary-worst-last {each least and greatest at the last corner is named} -setup {
    write_fixture [fixture_name last] $worst_last
} -body {
    yt::sizing::summary_row [fixture_name last]
} -result "| [fixture_name last] | 131.5 ss_100p | 121.5 ss_100p | -8.5 ss_100p | -9.5 ss_100p |\
    21.5 ss_100p | 0.2715 ss_100p | 9.5 ss_100p | 8.5 ss_100p | -6.5 tt_100p |\
    0.120 to 0.250 | 66.0 |"

test summary-none {a figure of none shows none and its corner} -setup {
    write_fixture [fixture_name none] $maj3_none
} -body {
    yt::sizing::summary_row [fixture_name none]
} -result "| [fixture_name none] | 147.5 ss_10n | 135.9 ss_10n | 6.5 ss_10n | 5.2 ss_10n |\
    15.3 ss_10n | 0.2556 ss_10n | 2.1 ss_10n | none ss_10n | 3.5 tt_10n | 0.142 to 0.240 |\
    66.0 |"

test summary-missing {a corner without figures.txt stops the table} -setup {
    write_fixture [fixture_name missing] [lreplace $worst_first 2 2]
} -body {
    yt::sizing::summary_row [fixture_name missing]
} -returnCodes error -result "sizing: no result '[file join $fixture_root build sizing\
    [fixture_name missing] ss_10n figures.txt]'; run make sizing"

# ============================================================================
# Table of candidates
# ============================================================================

# The cases file with each name prefixed as the fixtures are; returns the
# path of the copy.
proc table_candidates {} {
    global cases
    set channel [open [file join $cases sizing_table_candidates.txt] r]
    set text [read $channel]
    close $channel
    set path [file join [temporary_folder] sizing_table_candidates.txt]
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^([a-z])} $text "[fixture_name {}]\\1"]
    close $channel
    return $path
}

proc area_fixture {name text} {
    global fixture_root
    set channel [open [file join $fixture_root build sizing $name area.txt] w]
    puts $channel $text
    close $channel
}

# roomy fits and holds; tight does not fit and misses at its worst corners.
proc table_fixtures {} {
    global env worst_last maj3_none
    write_fixture [fixture_name roomy] $maj3_none
    write_fixture [fixture_name tight] $worst_last
    area_fixture [fixture_name roomy] "yt_buf_x1 97.9776 yt_maj3_x1 152.4096"
    area_fixture [fixture_name tight] \
        "does not fit: parameter load_w: 0.10 um is under the minimum of 0.15 um"
    set env(YT_CANDIDATES) [table_candidates]
}

# The first table's rows of this file's candidates.
proc candidate_rows {table} {
    set first [lindex [split [string map [list "\n\n" \x00] $table] \x00] 0]
    return [lsearch -all -inline [split $first "\n"] "| [fixture_name {}]*"]
}

test table-rows {one row a candidate, with its sizes, area and verdicts} -setup {
    table_fixtures
} -body {
    candidate_rows [yt::sizing::table]
} -cleanup {
    unset env(YT_CANDIDATES)
} -result [list \
    "| [fixture_name roomy] | 0.60/8.00 | 0.60 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 |\
     0.25/0.30 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | holds | holds |" \
    "| [fixture_name tight] | 0.15/2.00 | 0.30 | 0.15/0.18 | 0.15/0.18 | 0.15/0.20 |\
     0.15/0.25 | 0.15/0.13 | 0.16 | does not fit: parameter load_w: 0.10 um is under the minimum\
     of 0.15 um | | misses ss_100p margin -8.5 mV, ss_100p driven margin -9.5 mV,\
     ss_100p spread 21.5 mV, ss_100p output 0 at 0.2715 V, ss_100p output 1 at 0.3835 V |\
     misses tt_100p -6.5 mV |"]

# The cells of a markdown row, trimmed, without the empty ends.
proc row_cells {row} {
    lmap cell [lrange [split $row "|"] 1 end-1] {
        string trim $cell
    }
}

# The header and the rows are split at every bar, so the cell under the
# column's title must be the candidate's maj3_load_l, not its load_l.
test table-maj3-load {the candidate table shows maj3_load_l under maj3 load L} -setup {
    table_fixtures
} -body {
    set table [yt::sizing::table]
    set column [lsearch -exact [row_cells [lindex [split $table "\n"] 0]] "maj3 load L"]
    lmap row [candidate_rows $table] {
        lindex [row_cells $row] $column
    }
} -cleanup {
    unset env(YT_CANDIDATES)
} -result {2.30 0.16}

# The first line after the first blank line is the summary's header.
test table-summary-columns {the summary header, its rule and rows have as many columns} -setup {
    table_fixtures
} -body {
    set tables [split [string map [list "\n\n" \x00] [yt::sizing::table]] \x00]
    set lines [split [lindex $tables 1] "\n"]
    set rows [lsearch -all -inline $lines "| [fixture_name {}]*"]
    lmap line [list [lindex $lines 0] [lindex $lines 1] {*}$rows] {
        llength [row_cells $line]
    }
} -cleanup {
    unset env(YT_CANDIDATES)
} -result {12 12 12 12}

test table-no-area {a candidate without area.txt stops the table} -setup {
    table_fixtures
    file delete [file join $fixture_root build sizing [fixture_name tight] area.txt]
} -body {
    yt::sizing::table
} -cleanup {
    unset env(YT_CANDIDATES)
} -returnCodes error -result "sizing: no area for '[fixture_name tight]'; run make sizing"

# Fixtures of this run
set yt::sizing::root $study_root
file delete -force $fixture_root

cleanupTests
