# ============================================================================
# wells.test  The NWell spacing check, klayout/wells.py
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $project klayout wells.py]

# Writes a case and runs the check on it; returns the exit status and the
# figures line.
proc wells_case {cell width height args} {
    global python project script
    set folder [file join [temporary_folder] wells]
    file mkdir $folder
    exec $python [file join $project tests make_wells_case.py] $folder $cell \
        $width $height {*}$args
    return [run_wells [file join $folder $cell.gds]:[file join $folder $cell.lef]]
}

proc run_wells {args} {
    global python script
    set status [catch {exec $python $script 0.9 1.8 {*}$args 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

test tools-present {Python with the klayout module is on this machine} -body {
    exec $python -c "import klayout.db"
} -result {}

# ============================================================================
# Limits, just inside and just past
# ============================================================================

test inside {wells at the edge distance and the island spacing pass} -body {
    wells_case inside 7.2 7.56 0.9,3.9,2.6,5.4 4.4,3.9,6.3,5.4
} -result {0 {wells: inside  nwells = 2  edge_um = 0.900  space_um = 1.800  pass}}

test space-past {two wells 1.795 um apart fail} -body {
    wells_case space_past 7.2 7.56 0.9,3.9,2.6,5.4 4.395,3.9,6.3,5.4
} -result {1 {wells: space_past  nwells = 2  edge_um = 0.900  space_um = 1.795  fail: two NWells lie 1.795 um apart, under 1.800 um}}

test side-past {a well 0.895 um from a side edge fails} -body {
    wells_case side_past 7.2 7.56 0.895,3.9,2.6,5.4
} -result {1 {wells: side_past  nwells = 1  edge_um = 0.895  space_um = none  fail: an NWell lies 0.895 um from the outline, under 0.900 um}}

test top-past {a well 0.895 um from the top edge fails} -body {
    wells_case top_past 7.2 7.56 0.9,3.9,2.6,6.665
} -result {1 {wells: top_past  nwells = 1  edge_um = 0.895  space_um = none  fail: an NWell lies 0.895 um from the outline, under 0.900 um}}

test bottom-past {a well 0.895 um from the bottom edge fails} -body {
    wells_case bottom_past 7.2 7.56 0.9,0.895,2.6,2.0
} -result {1 {wells: bottom_past  nwells = 1  edge_um = 0.895  space_um = none  fail: an NWell lies 0.895 um from the outline, under 0.900 um}}

# ============================================================================
# The least of unequal values, in both orders
# ============================================================================

test least-right {the closer pair on the right sets the figure} -body {
    wells_case least_right 9.6 7.56 0.9,3.9,2.0,5.0 4.0,3.9,5.0,5.0 6.795,3.9,7.8,5.0
} -result {1 {wells: least_right  nwells = 3  edge_um = 0.900  space_um = 1.795  fail: two NWells lie 1.795 um apart, under 1.800 um}}

test least-left {the closer pair on the left sets the figure} -body {
    wells_case least_left 9.6 7.56 0.9,3.9,2.0,5.0 3.795,3.9,4.8,5.0 6.8,3.9,7.8,5.0
} -result {1 {wells: least_left  nwells = 3  edge_um = 0.900  space_um = 1.795  fail: two NWells lie 1.795 um apart, under 1.800 um}}

test edge-least-both {the nearer of two edges sets the figure, either side} -body {
    list [lindex [wells_case edge_left 7.2 7.56 0.95,3.9,2.0,5.0 4.0,3.9,6.25,5.0] 1] \
         [lindex [wells_case edge_right 7.2 7.56 0.9,3.9,2.0,5.0 4.0,3.9,6.2,5.0] 1]
} -result {{wells: edge_left  nwells = 2  edge_um = 0.950  space_um = 2.000  pass} {wells: edge_right  nwells = 2  edge_um = 0.900  space_um = 2.000  pass}}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test missing-gds {a missing layout fails} -body {
    set folder [file join [temporary_folder] wells]
    file mkdir $folder
    lindex [run_wells [file join $folder none.gds]:[file join $project lef yt_tap.lef]] 0
} -result 1

test garbled-gds {a layout that is no GDS fails} -body {
    set folder [file join [temporary_folder] wells]
    file mkdir $folder
    file copy -force [file join $project lef yt_tap.lef] [file join $folder yt_tap.gds]
    run_wells [file join $folder yt_tap.gds]:[file join $project lef yt_tap.lef]
} -match glob -result {1 {wells: yt_tap: cannot read: *}}

test lef-without-size {a LEF with no SIZE for the cell fails} -body {
    set folder [file join [temporary_folder] wells]
    wells_case nosize 7.2 7.56 0.9,3.9,2.6,5.4
    set channel [open [file join $folder nosize.lef] w]
    puts $channel "MACRO nosize\n  CLASS BLOCK ;\nEND nosize"
    close $channel
    run_wells [file join $folder nosize.gds]:[file join $folder nosize.lef]
} -match glob -result {1 {wells: nosize: cannot read: *no SIZE for MACRO nosize}}

test usage {a call with no cell fails} -body {
    lindex [run_wells] 0
} -result 2

cleanupTests
