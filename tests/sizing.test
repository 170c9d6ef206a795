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
} -result {{alpha beta} {tail_w 0.15 tail_l 2.00 pair_w 0.15 pair_l 0.18\
    level1_w 0.15 level1_l 0.18 level2_w 0.15 level2_l 0.20 level3_w 0.15 level3_l 0.25\
    load_w 0.15 load_l 0.13}}

test candidates-study {the study's own file holds the chosen candidate} -body {
    set all [yt::sizing::read_candidates [file join $project study candidates.txt]]
    llength [dict get $all chosen]
} -result 24

test candidates-fields {a line of twelve fields stops the study} -body {
    candidates_case fields
} -returnCodes error -result "sizing: line 8 of '[case_path fields]' has 12 fields, not 13"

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

# Figures of tt_10n with a mismatch margin and of ss_10n without one.
proc verdict_of {tt ss} {
    set base {vbn_v 0.173 vbp_v 0.142 margin_mv 0 spread_pct 10}
    return [yt::sizing::verdict [dict create \
        tt_10n [dict merge $base {mismatch_margin_mv 0} $tt] ss_10n [dict merge $base $ss]]]
}

test verdict-limits {the limits are 0 mV of margin, 10 % of tail error, 40 mV of headroom} -body {
    list $yt::sizing::least_margin $yt::sizing::tail_limit $yt::sizing::headroom $yt::sizing::vdd
} -result {0 10 0.040 0.40}

test verdict-inside {margins of 0 mV and a spread of 10 % hold} -body {
    verdict_of {} {}
} -result {holds holds}

test verdict-margin {a margin of -0.01 mV misses} -body {
    verdict_of {} {margin_mv -0.01}
} -result {{misses ss_10n margin -0.0 mV} holds}

test verdict-spread {a spread of 10.01 % misses} -body {
    verdict_of {spread_pct 10.01} {}
} -result {{misses tt_10n tail 10.0 %} holds}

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

# Bias and vectors decks of the study, run once for the tests below.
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

    # The delay deck is not run here; reduce needs both delays, so each is zero.
    dict set raw delay_rise 0
    dict set raw delay_fall 0
    set chosen_run [dict create folder $folder candidate $candidate corner $corner \
                        figures [yt::sizing::reduce $raw $corner]]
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

# The study owns build/sizing, so each fixture there is named test_ and the
# process id, and the end of this file deletes those names only.
proc fixture_name {suffix} {
    return test_[pid]_$suffix
}

# Figures of one candidate, a row a corner: corner, buffer swing, maj3
# swing, margin, tail spread, spread with the maj3 replica, mismatch margin
# (- for none written) and VBP; tt_10n adds a delay of 66.04 ns.
proc write_fixture {name rows} {
    global project
    foreach row $rows {
        lassign $row corner buffer maj3 margin spread spread_maj3 mismatch vbp
        set folder [file join $project build sizing $name $corner]
        file mkdir $folder
        set channel [open [file join $folder figures.txt] w]
        puts $channel "vbn_v                0.17"
        puts $channel "vbp_v                $vbp"
        puts $channel "buf_swing_mv         $buffer"
        puts $channel "maj3_swing_mv        $maj3"
        puts $channel "margin_mv            $margin"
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
    {tt_10n   131.5  121.5  -8.5   9.5   8.5  -6.5  0.141}
    {tt_100p  150.5  140.5  11.5   1.5   2.5   4.5  0.120}
    {ss_10n   140.5  130.5   1.5   4.5   3.5   -    0.250}
    {ss_100p  145.5  135.5   6.5   2.5   1.5   -    0.240}
}

# Every worst at ss_100p, or at tt_100p for the mismatch margin, and every
# best at ss_10n.
set worst_last {
    {tt_10n   145.5  135.5   6.5   2.5   1.5   4.5  0.240}
    {tt_100p  140.5  130.5   1.5   4.5   3.5  -6.5  0.250}
    {ss_10n   150.5  140.5  11.5   1.5   2.5   -    0.120}
    {ss_100p  131.5  121.5  -8.5   9.5   8.5   -    0.141}
}

# The maj3 replica reaches no VBN at ss_10n; ss_100p has the largest spread.
set maj3_none {
    {tt_10n   147.9  136.8   7.5   1.7   1.9   3.5  0.142}
    {tt_100p  148.1  137.2   9.5   1.2   1.4   5.5  0.185}
    {ss_10n   147.5  135.9   6.5   2.1   none  -    0.201}
    {ss_100p  148.0  140.3  16.7   1.0   4.3   -    0.240}
}

test summary-worst-first {each least and greatest at the first corner is named} -setup {
    write_fixture [fixture_name first] $worst_first
} -body {
    yt::sizing::summary_row [fixture_name first]
} -result "| [fixture_name first] | 131.5 tt_10n | 121.5 tt_10n | -8.5 tt_10n |\
    9.5 tt_10n | 8.5 tt_10n | -6.5 tt_10n | 0.120 to 0.250 | 66.0 |"

test summary-worst-last {each least and greatest at the last corner is named} -setup {
    write_fixture [fixture_name last] $worst_last
} -body {
    yt::sizing::summary_row [fixture_name last]
} -result "| [fixture_name last] | 131.5 ss_100p | 121.5 ss_100p | -8.5 ss_100p |\
    9.5 ss_100p | 8.5 ss_100p | -6.5 tt_100p | 0.120 to 0.250 | 66.0 |"

test summary-none {a figure of none shows none and its corner} -setup {
    write_fixture [fixture_name none] $maj3_none
} -body {
    yt::sizing::summary_row [fixture_name none]
} -result "| [fixture_name none] | 147.5 ss_10n | 135.9 ss_10n | 6.5 ss_10n |\
    2.1 ss_10n | none ss_10n | 3.5 tt_10n | 0.142 to 0.240 | 66.0 |"

test summary-missing {a corner without figures.txt stops the table} -setup {
    write_fixture [fixture_name missing] [lreplace $worst_first 2 2]
} -body {
    yt::sizing::summary_row [fixture_name missing]
} -returnCodes error -result "sizing: no result '[file join $project build sizing\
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
    global project
    set channel [open [file join $project build sizing $name area.txt] w]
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

# The first table's rows of this file's candidates; a drawn row, present
# where the study measured drawn, is left out.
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
    "| [fixture_name roomy] | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 |\
     1.00/2.00 | 97.98 | 152.41 | holds | holds |" \
    "| [fixture_name tight] | 0.15/2.00 | 0.15/0.18 | 0.15/0.18 | 0.15/0.20 | 0.15/0.25 |\
     0.15/0.13 | does not fit: parameter load_w: 0.10 um is under the minimum of 0.15 um | |\
     misses ss_100p margin -8.5 mV | misses tt_100p -6.5 mV |"]

test table-no-area {a candidate without area.txt stops the table} -setup {
    table_fixtures
    file delete [file join $project build sizing [fixture_name tight] area.txt]
} -body {
    yt::sizing::table
} -cleanup {
    unset env(YT_CANDIDATES)
} -returnCodes error -result "sizing: no area for '[fixture_name tight]'; run make sizing"

# Fixtures of this run
foreach folder [glob -nocomplain -directory [file join $project build sizing] [fixture_name *]] {
    file delete -force $folder
}

cleanupTests
