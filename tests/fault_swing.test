# ============================================================================
# fault_swing.test  Swing bench on the planted nwell_tap_to_vdd layout
# ============================================================================
#
# signoff extract writes no netlist for a layout that fails LVS, so sign-off
# cannot simulate the planted layout of the fault entry
# nwell_tap_to_vdd_swing, which stands on the open list as a sign-off tool
# limitation. The swing bench on Magic's own extraction of that layout, a
# copy of mag/yt_buf_x1.mag with the patch applied, stands in here.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]
source [file join $project benches swing.tcl]

set cell       yt_buf_x1
set corners    {ss_10n tt_10n}
set vdd        0.4
set swing      0.15
set limit_mv   15.0
set patch      [file join $project tests faults nwell_tap_to_vdd.patch]
set rcfile     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set diodes     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
set python     [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set neighbours [list [file join $project build netlist yt_bias.spice] \
                     [file join $project build netlist yt_maj3_x1.spice]]
set reference  [file join $project build extracted $cell.spice]

# ============================================================================
# Layouts
# ============================================================================

# Files that a patch changes, from its +++ lines, without the b/ prefix
proc patched_files {patch} {
    set files [list]
    foreach {line path} [regexp -all -inline -line {^\+\+\+ b/(\S+)} [read_bytes $patch]] {
        lappend files $path
    }
    if {[llength $files] == 0} {
        error "fault_swing: [file tail $patch] names no file"
    }
    return $files
}

# The project's files that the patch names, copied into the test folder
# and patched there; returns the path of the copied layout.
proc planted_layout {} {
    global patch project cell
    set copy [file join [temporary_folder] fault_swing planted_copy]
    file delete -force $copy
    foreach path [patched_files $patch] {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $project $path] [file join $copy $path]
    }
    exec patch -p1 --force -d $copy -i $patch
    set layout [file join $copy mag $cell.mag]
    if {![file readable $layout]} {
        error "fault_swing: the patch leaves no mag/$cell.mag"
    }
    return $layout
}

# ============================================================================
# Project netlist of one layout
# ============================================================================

# Magic's GDS and netlist of a layout, its island record and its netlist
# with the junctions, in one folder; returns the folder.
proc project_netlist {name layout} {
    global env project cell rcfile python diodes vdd swing
    set folder [file join [temporary_folder] fault_swing $name]
    file delete -force $folder
    file mkdir $folder

    # Magic extraction
    set env(YT_MAG) $layout
    set env(YT_OUT) $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $project tests fault_extract.tcl] < /dev/null 2>@1
    } printed]
    unset env(YT_MAG) env(YT_OUT)
    if {$status || ![regexp -line {^fault_extract: wrote } $printed]} {
        error "fault_swing: Magic did not extract $name: [lindex [split [string trim $printed] \n] end]"
    }

    # Island record
    set record [file join $folder $cell.txt]
    exec $python [file join $project klayout islands.py] [file join $folder $cell.gds] > $record

    # Junctions added
    file mkdir [file join $folder netlist]
    set printed [exec tclsh [file join $project char junctions.tcl] $diodes $vdd $swing $record \
                     [file join $folder $cell.spice] [file join $folder netlist $cell.spice]]
    puts "fault_swing: $name $printed"
    return $folder
}

# The nets of a record's islands, in island order
proc island_nets {record} {
    set nets [list]
    foreach {line net} [regexp -all -inline -line {^island \d+ net (\S+) } [read_bytes $record]] {
        lappend nets $net
    }
    return $nets
}

# ============================================================================
# Swing bench runs
# ============================================================================

# The swing bench at a corner on a netlist of yt_buf_x1 and the project
# netlists of yt_bias and yt_maj3_x1; returns the run folder.
proc swing_run {name buffer corner} {
    global env project neighbours
    lassign [corner_values $corner] process iss
    foreach path [concat $neighbours [list $buffer]] {
        if {![file readable $path]} {
            error "fault_swing: cannot read $path, which make netlists writes"
        }
    }
    set folder [spice_folder fault_swing_${name}_$corner]

    # Cells
    set channel [open [file join $folder cells.spice] w]
    foreach path [concat $neighbours [list $buffer]] {
        puts $channel [read_bytes $path]
    }
    close $channel

    # Deck
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* swing of $name at $corner" ".lib cornerMOSlv.lib mos_$process" \
                             ".option seed=1" ".temp 25" ".param vdd=0.4" ".param iss=$iss" \
                             ".include cells.spice" \
                             [deck_body [file join $project benches swing.sp]]] "\n"]
    close $channel
    set env(PDK) ihp-sg13g2
    if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder}]} {
        error "fault_swing: ngspice failed on the $name netlist at $corner; see [file join $folder run.log]"
    }
    return $folder
}

# The bench's figures with the swings of the two buffers, printed for the
# run log
proc swing_figures {name buffer corner} {
    set folder  [swing_run $name $buffer $corner]
    set figures [yt::swing::figures $folder]
    set log     [yt::post::read_log [file join $folder run.log]]
    foreach fields [yt::post::tagged $log swing_cell 2] {
        lassign $fields instance value
        if {$instance in {b0 b1}} {
            dict set figures swing_${instance}_mv [expr {1000.0 * [yt::post::number $value "the swing of $instance"]}]
        }
    }
    puts [format "fault_swing: %-7s %-7s  swing b0 %6.1f mV  b1 %6.1f mV  target_error_mv %7.2f  least_margin_mv %6.2f" \
              $name $corner [dict get $figures swing_b0_mv] [dict get $figures swing_b1_mv] \
              [dict get $figures target_error_mv] [dict get $figures least_margin_mv]]
    return $figures
}

# ============================================================================
# Runs
# ============================================================================

# Each step's result is kept with its error, so that a missing tool or
# file fails every test that needs that step.
proc attempt {script} {
    set status [catch {uplevel 1 $script} value]
    if {$status} {
        puts [expr {[string match "fault_swing: *" $value] ? $value : "fault_swing: $value"}]
    }
    return [list $status $value]
}

proc kept {outcome} {
    lassign $outcome status value
    if {$status} {
        error $value
    }
    return $value
}

set started [clock milliseconds]

# Netlists of the clean and the planted layout
set netlist(clean)   [attempt {project_netlist clean [file join $project mag $cell.mag]}]
set netlist(planted) [attempt {project_netlist planted [planted_layout]}]

# Bench runs, with the project netlist that make netlists writes from
# signoff extract as the reference
foreach name {build clean planted} {
    foreach corner $corners {
        set figures($name,$corner) [attempt {
            if {$name eq "build"} {
                set buffer [file join $project build netlist $cell.spice]
            } else {
                set buffer [file join [kept $netlist($name)] netlist $cell.spice]
            }
            swing_figures $name $buffer $corner
        }]
    }
}
puts [format "fault_swing: runs took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# A figure of one run
proc figure {name corner key} {
    global figures
    return [dict get [kept $figures($name,$corner)] $key]
}

# A file of one layout's netlist folder
proc netlist_file {name file} {
    global netlist
    return [file join [kept $netlist($name)] $file]
}

# ============================================================================
# Extraction against sign-off's
# ============================================================================

# Device lines as model, sizes and terminals, with every net that is no
# port of the subcircuit named internal, sorted; pre_layout is sign-off's
# own addition.
proc device_lines {path} {
    global cell
    set text [read_bytes $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "fault_swing: [file tail $path] holds no subcircuit $cell"
    }
    set devices [list]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        set terminals [lmap net [lrange $words 1 4] {
            expr {$net in $ports ? $net : "internal"}
        }]
        set sizes [lsearch -all -inline -not -glob [lrange $words 6 end] pre_layout=*]
        lappend devices [concat [lindex $words 5] $terminals [lsort $sizes]]
    }
    return [lsort $devices]
}

# The ports of the subcircuit, in order
proc subcircuit_ports {path} {
    global cell
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" [read_bytes $path] -> ports]} {
        error "fault_swing: [file tail $path] holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Sum of the capacitors of a netlist in farads, with Magic's f suffix read
proc total_farads {path} {
    set total 0.0
    foreach line [split [read_bytes $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Cc]*} [lindex $words 0]]} {
            continue
        }
        set value [lindex $words 3]
        set scale 1.0
        if {[regexp {^(.*)f$} $value -> value]} {
            set scale 1e-15
        }
        set total [expr {$total + $scale * [yt::post::number $value "the capacitor [lindex $words 0]"]}]
    }
    return $total
}

test ports {both netlists of Magic have sign-off's ports in the order of the port numbers} -body {
    list [subcircuit_ports $reference] \
        [subcircuit_ports [netlist_file clean $cell.spice]] \
        [subcircuit_ports [netlist_file planted $cell.spice]]
} -result [lrepeat 3 {A A_N Y Y_N VBN VBP VDD VSS}]

test clean-devices {Magic's netlist of the clean layout has sign-off's devices and sizes} -body {
    set ours [device_lines [netlist_file clean $cell.spice]]
    set theirs [device_lines $reference]
    list [llength $ours] [expr {$ours eq $theirs}]
} -result {5 1}

test clean-capacitance {Magic's netlist of the clean layout has sign-off's capacitance within 3 %} -body {
    set ours [total_farads [netlist_file clean $cell.spice]]
    set theirs [total_farads $reference]
    puts [format "fault_swing: capacitance %.3f fF from fault_extract.tcl, %.3f fF from signoff extract" \
              [expr {$ours * 1e15}] [expr {$theirs * 1e15}]]
    expr {$theirs > 0 && abs($ours / $theirs - 1) <= 0.03}
} -result 1

# ============================================================================
# Island records
# ============================================================================

test clean-islands {the clean layout's load islands sit on Y_N and Y} -body {
    island_nets [netlist_file clean $cell.txt]
} -result {Y_N Y}

test planted-island-vdd {the planted layout's Y_N island sits on VDD} -body {
    island_nets [netlist_file planted $cell.txt]
} -result {VDD Y}

# ============================================================================
# Swing against the target
# ============================================================================

foreach corner $corners {
    test clean-swing-$corner "the clean layout holds the swing within $limit_mv mV of 150 mV at $corner" -body {
        expr {[figure clean $corner target_error_mv] <= $limit_mv}
    } -result 1
}

# The clean layout's run stands in for sign-off's only where the two
# netlists give the same figure.
foreach corner $corners {
    test clean-as-build-$corner "the clean layout's target error is that of build/netlist within 0.2 mV at $corner" -body {
        expr {abs([figure clean $corner target_error_mv] - [figure build $corner target_error_mv]) <= 0.2}
    } -result 1
}

test planted-swing-ss_10n "the planted layout misses 150 mV by more than $limit_mv mV at ss_10n" -body {
    expr {[figure planted ss_10n target_error_mv] > $limit_mv}
} -result 1

cleanupTests
