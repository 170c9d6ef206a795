# ============================================================================
# helpers.tcl  Shared set-up for the yt tcltest files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $project tests cases]
source [file join $project gen template.tcl]
source [file join $project gen check.tcl]

# ============================================================================
# Parameter files
# ============================================================================

# The default parameter file with one value replaced, written to a temporary
# folder; returns its path.
proc params_with {name value} {
    global project
    set channel [open [file join $project gen params.tcl] r]
    set text [read $channel]
    close $channel
    set lines [list]
    foreach line [split $text "\n"] {
        if {[regexp "^${name}\\s" $line]} {
            set line [format "%-14s %s" $name $value]
        }
        lappend lines $line
    }
    set path [file join [temporary_folder] params_${name}.tcl]
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $path
}

proc temporary_folder {} {
    global temporary
    if {![info exists temporary]} {
        set temporary [file join [pwd] build tests [pid]]
        file mkdir $temporary
    }
    return $temporary
}

# ============================================================================
# Generator runs
# ============================================================================

# Runs gen/yt.tcl in Magic; returns the exit status and what it printed.
proc run_generator {params out {cells ""}} {
    global project env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set env(YT_PARAMS) $params
    set env(YT_OUT) $out
    set env(YT_CELLS) $cells
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $project gen yt.tcl] 2>@1
    } output]
    unset env(YT_PARAMS) env(YT_OUT) env(YT_CELLS)
    set code 0
    if {$status} {
        set code [lindex $::errorCode 2]
        if {$code eq ""} {set code 1}
    }
    return [list $code $output]
}

proc yt_lines {output} {
    return [join [lsearch -all -inline -regexp [split $output "\n"] {^yt:}] "\n"]
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# ============================================================================
# Schematic bench runs
# ============================================================================

# Every hand-written CDL of the cells named, as ngspice subcircuits: the kit
# devices are subcircuits, so each M line becomes an X line.
proc schematic_cells {cells} {
    global project
    set text ""
    foreach cell $cells {
        foreach line [split [read_bytes [file join $project cdl $cell.cdl]] "\n"] {
            if {[string index $line 0] eq "M"} {
                set line "X$line"
            }
            append text $line "\n"
        }
    }
    return $text
}

# A fresh folder under build/tests for one ngspice run, with the kit's
# start-up file set to one thread; returns its path.
proc spice_folder {name} {
    global env
    set folder [file join [temporary_folder] $name]
    file delete -force $folder
    file mkdir $folder
    set init [read_bytes [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$init\nset num_threads=1"
    close $channel
    return $folder
}

# A corner of the specification as process and ISS.
proc corner_values {corner} {
    switch -- $corner {
        tt_10n  {return {tt 1e-08}}
        tt_100p {return {tt 1e-10}}
        ss_10n  {return {ss 1e-08}}
        ss_100p {return {ss 1e-10}}
        ff_10n  {return {ff 1e-08}}
        ff_100p {return {ff 1e-10}}
    }
    error "helpers: no corner '$corner'"
}

# Runs a deck body (a bench without its title line) at a corner on the
# schematic cells, in its own folder under build/tests with the kit's
# start-up file and one thread; ngspice's output goes to run.log there.
# The cells stand in cells.spice, which the deck includes, as sign-off
# lays out a run folder. Returns the folder.
proc run_schematic {name body corner {cells {yt_bias yt_buf_x1 yt_maj3_x1}}} {
    set folder [spice_folder $name]
    set channel [open [file join $folder cells.spice] w]
    puts $channel [schematic_cells $cells]
    close $channel
    return [run_deck $name $folder $body $corner]
}

# Runs a deck body at a corner on the project netlists of build/netlist,
# which make netlists writes, as run_schematic does on the schematic cells.
# A missing netlist or an ngspice error stops the caller. Returns the folder.
proc run_netlists {name body corner {cells {yt_bias yt_buf_x1 yt_maj3_x1}}} {
    global project
    set folder [spice_folder $name]
    set channel [open [file join $folder cells.spice] w]
    foreach cell $cells {
        set path [file join $project build netlist $cell.spice]
        if {![file readable $path]} {
            close $channel
            error "helpers: cannot read $path, which make netlists writes"
        }
        puts $channel [read_bytes $path]
    }
    close $channel
    return [run_deck $name $folder $body $corner]
}

# Writes run.sp in a folder that holds cells.spice, models, corner, cells
# and body, and runs it. An ngspice error stops the caller.
proc run_deck {name folder body corner} {
    global env
    lassign [corner_values $corner] process iss
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* $name at $corner" ".lib cornerMOSlv.lib mos_$process" \
                             ".temp 25" ".param vdd=0.4" ".param iss=$iss" \
                             ".include cells.spice" $body] "\n"]
    close $channel
    set env(PDK) ihp-sg13g2
    if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder}]} {
        error "helpers: ngspice failed on $name at $corner; see [file join $folder run.log]"
    }
    return $folder
}

# A bench deck's text without its title line.
proc deck_body {path} {
    return [join [lrange [split [read_bytes $path] "\n"] 1 end] "\n"]
}
