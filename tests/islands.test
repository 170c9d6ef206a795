# ============================================================================
# islands.test  The NWell island record, klayout/islands.py
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $project klayout islands.py]

# ============================================================================
# Case shapes
# ============================================================================

proc well {x1 y1 x2 y2} {
    return [list nwell:$x1,$y1,$x2,$y2]
}

proc square {layer x y half} {
    return [format "%s:%.3f,%.3f,%.3f,%.3f" $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]
}

# An ntap with its contact and Metal1, labelled when a name is given.
proc tie {x y {name ""}} {
    set shapes [list [square activ $x $y 0.3] [square cont $x $y 0.08] \
                    [square metal1 $x $y 0.25]]
    if {$name ne ""} {
        lappend shapes metal1_text:$name@$x,$y
    }
    return $shapes
}

# ============================================================================
# Runs
# ============================================================================

proc case_folder {} {
    set folder [file join [temporary_folder] islands]
    file mkdir $folder
    return $folder
}

proc run_islands {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

# Writes a case and runs the script on it; returns the exit status and the
# record. The header line is dropped only when it names the script, the cell
# and the path exactly, so that a wrong header fails every test.
proc islands_case {cell args} {
    global python project
    set folder [case_folder]
    exec $python [file join $project tests make_islands_case.py] $folder $cell {*}$args
    set path [file join $folder $cell.gds]
    lassign [run_islands $path] code output
    set lines [split $output "\n"]
    if {[lindex $lines 0] eq "# islands.py  NWell islands of $cell, read from $path"} {
        set lines [lrange $lines 1 end]
    }
    return [list $code [join $lines "\n"]]
}

test tools-present {Python with the klayout module is on this machine} -body {
    exec $python -c "import klayout.db"
} -result {}

# ============================================================================
# Area, perimeter and net
# ============================================================================

test one-island {a tied 2.0 x 3.0 um well gives its area, perimeter and net} -body {
    islands_case one {*}[well 1 1 3 4] {*}[tie 2 2.5 VDD]
} -result {0 {cell one islands 1
island 1 net VDD area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000}}

test l-shape {two overlapping boxes merge into one L-shaped island} -body {
    islands_case ell nwell:1,1,5,2 nwell:1,1,2,4 {*}[tie 1.5 3 VDD]
} -result {0 {cell ell islands 1
island 1 net VDD area_um2 6.0000 perimeter_um 14.000 box 1.000 1.000 5.000 4.000}}

test junction {p+ in the island is a junction, not a tie} -body {
    islands_case junction {*}[well 1 1 5 4] {*}[tie 2 2.5 Y] \
        psd:3.3,2.0,4.3,3.0 [square activ 3.8 2.5 0.3] [square cont 3.8 2.5 0.08] \
        metal1:3.55,2.25,6.0,2.75 metal1_text:OUT@5.8,2.5
} -result {0 {cell junction islands 1
island 1 net Y area_um2 12.0000 perimeter_um 14.000 box 1.000 1.000 5.000 4.000}}

test metal2-label {a tie reached through Via1 and Metal2 takes the Metal2 label} -body {
    islands_case upper {*}[well 1 1 3 4] {*}[tie 2 2.5] \
        [square via1 2 2.5 0.1] metal2:1.8,2.3,6.0,2.7 metal2_text:R2@5.8,2.5
} -result {0 {cell upper islands 1
island 1 net R2 area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000}}

test shared-net {two islands may share one net} -body {
    islands_case shared {*}[well 1 1 3 4] {*}[tie 2 2.5 IREF] \
        {*}[well 6 1 8 4] {*}[tie 7 2.5] metal1:2,2.3,7,2.7
} -result {0 {cell shared islands 2
island 1 net IREF area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000
island 2 net IREF area_um2 6.0000 perimeter_um 10.000 box 6.000 1.000 8.000 4.000}}

# ============================================================================
# Numbering, in both orders
# ============================================================================

test order-left-first {the left island is island 1 when drawn first} -body {
    islands_case left_first {*}[well 1 1 3 4] {*}[tie 2 2.5 A] \
        {*}[well 6 1 9 4] {*}[tie 7 2.5 B]
} -result {0 {cell left_first islands 2
island 1 net A area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000
island 2 net B area_um2 9.0000 perimeter_um 12.000 box 6.000 1.000 9.000 4.000}}

test order-right-first {the left island is island 1 when drawn last} -body {
    islands_case right_first {*}[well 6 1 9 4] {*}[tie 7 2.5 B] \
        {*}[well 1 1 3 4] {*}[tie 2 2.5 A]
} -result {0 {cell right_first islands 2
island 1 net A area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000
island 2 net B area_um2 9.0000 perimeter_um 12.000 box 6.000 1.000 9.000 4.000}}

test order-bottom {on one left edge the lower island comes first} -body {
    islands_case bottom {*}[well 1 6 3 9] {*}[tie 2 7.5 B] \
        {*}[well 1 1 3 4] {*}[tie 2 2.5 A]
} -result {0 {cell bottom islands 2
island 1 net A area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000
island 2 net B area_um2 6.0000 perimeter_um 10.000 box 1.000 6.000 3.000 9.000}}

test no-nwell {a cell without NWell has no islands} -body {
    islands_case bare metal1:1,1,3,2 metal1_text:VSS@2,1.5
} -result {0 {cell bare islands 0}}

# ============================================================================
# Islands that cannot be named
# ============================================================================

test no-label {an island whose net reaches no label fails} -body {
    islands_case unnamed {*}[well 1 1 3 4] {*}[tie 2 2.5] \
        {*}[well 6 1 8 4] {*}[tie 7 2.5 B]
} -result {1 {islands: unnamed: island 1 carries no net label}}

test untied {an island with no tie at all fails} -body {
    islands_case untied {*}[well 1 1 3 4] metal1:1.5,2,2.5,3 metal1_text:VDD@2,2.5
} -result {1 {islands: untied: island 1 carries no net label}}

test two-labels {an island whose net reaches two labels fails} -body {
    islands_case joined {*}[well 1 1 3 4] {*}[tie 2 2.5 VDD] metal1_text:Y@2.1,2.6
} -result {1 {islands: joined: island 1 joins the nets VDD and Y}}

test spaced-label {a net label of two words fails} -body {
    islands_case spaced {*}[well 1 1 3 4] {*}[tie 2 2.5] {metal1_text:V DD@2,2.5}
} -result {1 {islands: spaced: island 1 carries the net label 'V DD', not one word}}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test missing-gds {a missing layout fails} -body {
    run_islands [file join [case_folder] none.gds]
} -match glob -result {1 {islands: none: cannot read: no file *none.gds}}

test garbled-gds {a file that is no GDS fails} -body {
    set path [file join [case_folder] garbled.gds]
    set channel [open $path w]
    puts $channel "MACRO garbled\n  CLASS BLOCK ;\nEND garbled"
    close $channel
    run_islands $path
} -match glob -result {1 {islands: garbled: cannot read: *garbled.gds is no GDS file}}

test cut-gds {a GDS cut short fails} -body {
    set folder [case_folder]
    islands_case whole {*}[well 1 1 3 4] {*}[tie 2 2.5 VDD]
    set data [read_bytes [file join $folder whole.gds]]
    set channel [open [file join $folder cut.gds] wb]
    puts -nonewline $channel [string range $data 0 99]
    close $channel
    run_islands [file join $folder cut.gds]
} -match glob -result {1 {islands: cut: cannot read: ?*}}

test missing-cell {a layout without the cell of its file name fails} -body {
    set folder [case_folder]
    islands_case present {*}[well 1 1 3 4] {*}[tie 2 2.5 VDD]
    file copy -force [file join $folder present.gds] [file join $folder absent.gds]
    run_islands [file join $folder absent.gds]
} -match glob -result {1 {islands: absent: cannot read: *absent.gds holds no cell absent}}

test usage {a call with no layout, or with two, fails} -body {
    list [lindex [run_islands] 0] [lindex [run_islands a.gds b.gds] 0]
} -result {2 2}

cleanupTests
