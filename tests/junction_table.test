# ============================================================================
# junction_table.test  Load island table of study/junctions.tcl
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project study junctions.tcl]

set diodes [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]

# Writes a file of the given text into the test folder; returns its path.
proc table_case {name text} {
    set path [file join [temporary_folder] junction_table $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ============================================================================
# Load sizes
# ============================================================================

# Sizes by value: beta repeats alpha's load and spells its maj3 length as
# 2.3, gamma's maj3 load equals its load, and delta's load is alpha's maj3.
set candidates_text {# name  tail W L  maj3 W  pair W L  level 1  level 2  level 3  load W L  maj3 L  fingers
alpha   0.60 8.00  0.62  0.15 0.25  0.40 0.20  0.25 0.25  0.25 0.30  1.00 2.00  2.30  1 1 1
beta    0.60 8.00  0.62  0.15 0.25  0.40 0.20  0.25 0.25  0.25 0.30  1.00 2.00  2.3   1 1 1
gamma   0.60 8.00  0.62  0.15 0.25  0.40 0.20  0.25 0.25  0.25 0.30  0.15 0.13  0.13  1 1 1
delta   0.60 8.00  0.62  0.15 0.25  0.40 0.20  0.25 0.25  0.25 0.30  1.00 2.30  4.60  3 3 3
}

test sizes-distinct {each load size is read once, in rising W and then L} -body {
    yt::junction_table::load_sizes [table_case candidates.txt $candidates_text]
} -result {{0.15 0.13} {1.00 2.00} {1.00 2.30} {1.00 4.60}}

test sizes-garbled {a load width that is a word stops the table} -body {
    set path [table_case garbled.txt [string map {"1.00 2.30  4.60" "wide 2.30  4.60"} \
                                          $candidates_text]]
    yt::junction_table::load_sizes $path
} -returnCodes error -result "sizing: line 5 of '[file join [temporary_folder] junction_table\
    garbled.txt]': load_w 'wide' is not a size"

# ============================================================================
# Generator messages
# ============================================================================

test refusal-kinds {a parameter or generator message is a refusal, a Tcl error is not} -body {
    lmap text {
        "Loading\nyt: parameter load_w: 0.10 um is under the minimum of 0.15 um\n"
        "yt: generator: load island layout needs 40 nm more"
        "yt: invalid command name \"rect\""
        "Segmentation fault"
    } {
        yt::sizing::fit_message $text
    }
} -result {{parameter load_w: 0.10 um is under the minimum of 0.15 um}\
    {generator: load island layout needs 40 nm more} {} {}}

# ============================================================================
# Islands
# ============================================================================

set island_left  {index 1 net Y_N area 6.0 perimeter 10.0 width 2.0 height 3.0}
set island_right {index 2 net Y area 6.5 perimeter 10.0 width 2.0 height 3.0}
set island_tall  {index 2 net Y area 6.0 perimeter 10.0 width 1.5 height 4.0}

test islands-unequal {two islands of unequal area stop the table in either order} -body {
    set kit [yt::junctions::read_kit $diodes]
    lmap islands [list [list $island_left $island_right] [list $island_right $island_left]] {
        catch {yt::junction_table::same_island $islands $kit} message
        set message
    }
} -result {{sizing: the output islands of yt_buf_x1 differ: Y_N 6.0000 um2 and 10.000 um, Y 6.5000 um2 and 10.000 um}\
    {sizing: the output islands of yt_buf_x1 differ: Y 6.5000 um2 and 10.000 um, Y_N 6.0000 um2 and 10.000 um}}

test islands-unequal-box {two islands of equal area and perimeter but unequal boxes stop the table in either order} -body {
    set kit [yt::junctions::read_kit $diodes]
    lmap islands [list [list $island_left $island_tall] [list $island_tall $island_left]] {
        catch {yt::junction_table::same_island $islands $kit} message
        set message
    }
} -result {{junctions: the islands of yt_buf_x1 differ in width: Y_N 2.000, Y 1.500}\
    {junctions: the islands of yt_buf_x1 differ in width: Y 1.500, Y_N 2.000}}

# ============================================================================
# Table row
# ============================================================================

# Two 2 x 3 um islands: by the hand calculation of tests/junctions.test, the bottom is
# 0.3241 fF, the side wall 4.1935 fF and the corner 4.8374 fF from 0.25 to
# 0.40 V, 9.3550 fF in all.
test row-hand {one row of a record written in the test, against the hand calculation} -body {
    set record [table_case islands.txt [join {
        "# islands.py  NWell islands of yt_buf_x1, written for this test"
        "cell yt_buf_x1 islands 2"
        "island 1 net Y_N area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000"
        "island 2 net Y area_um2 6.0000 perimeter_um 10.000 box 5.000 1.000 7.000 4.000"
        ""} "\n"]]
    set kit [yt::junctions::read_kit $diodes]
    set island [yt::junction_table::same_island \
                    [yt::junction_table::read_islands $record yt_buf_x1] $kit]
    yt::junction_table::row 1.00 2.00 $island $kit
} -result {| 1.00 | 2.00 | 2.000 | 3.000 | 6.000 | 10.000 | 0.324 | 4.193 | 4.837 | 9.355 |}

cleanupTests
