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
