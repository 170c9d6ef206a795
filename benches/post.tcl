# ============================================================================
# post.tcl  Readers and picks shared by the bench post scripts
# ============================================================================

namespace eval yt::post {
    namespace export is_number
}

# ============================================================================
# Input
# ============================================================================

# A finite decimal number; Tcl's own test takes nan, inf and hexadecimal too.
proc yt::post::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc yt::post::number {value what} {
    if {![is_number $value]} {
        error "post: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc yt::post::read_text {path} {
    if {![file readable $path]} {
        error "post: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The text of an ngspice log, which must hold no sign of a failed analysis:
# ngspice goes on after an operating point it could not find, with values
# that look like results.
proc yt::post::read_log {path} {
    set text [read_text $path]
    foreach pattern {
        {source stepping failed}
        {DC solution failed}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {[Ee]rror on line}
    } {
        if {[regexp -line "^.*${pattern}.*\$" $text line]} {
            error "post: [file tail $path] shows a failed analysis: [string trim $line]"
        }
    }
    return $text
}

# The fields after the tag of every line of the text that begins with the
# tag, as a list of lists. Each line must hold count fields after its tag.
proc yt::post::tagged {text tag count} {
    set result [list]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set fields [lrange $words 1 end]
        if {[llength $fields] != $count} {
            error "post: '$tag' line holds [llength $fields] fields, not $count: '[string trim $line]'"
        }
        lappend result $fields
    }
    return $result
}

# The one number that the text prints after the tag; a tag printed never,
# twice or with anything but a number stops the script.
proc yt::post::single {text tag} {
    set lines [tagged $text $tag 1]
    if {[llength $lines] != 1} {
        error "post: '$tag' is printed [llength $lines] times, not once"
    }
    return [number [lindex $lines 0 0] $tag]
}

# Rows of numbers from a file that ngspice's wrdata wrote, each of columns
# numbers, with lines that begin with # taken as comments; a file of fewer
# than two rows, a short row or a word that is no number stops the script.
proc yt::post::table {path columns} {
    set rows [list]
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != $columns} {
            error "post: [file tail $path] has a row of [llength $words] columns, not $columns"
        }
        set row [list]
        foreach word $words {
            lappend row [number $word "a value of [file tail $path]"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "post: [file tail $path] holds [llength $rows] rows"
    }
    return $rows
}

# ============================================================================
# Picks
# ============================================================================

# The pair {name value} of the least or the greatest value of a dict; the
# first of equal values is kept.
proc yt::post::least {values} {
    return [extreme $values <]
}

proc yt::post::greatest {values} {
    return [extreme $values >]
}

proc yt::post::extreme {values sense} {
    if {[dict size $values] == 0} {
        error "post: no values to pick from"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq "" || ($sense eq "<" ? $value < $chosen : $value > $chosen)} {
            set best $name
            set chosen $value
        }
    }
    return [list $best $chosen]
}

# ============================================================================
# Complex arithmetic on {real imaginary} pairs
# ============================================================================

proc yt::post::divide {a b} {
    lassign [lmap value [concat $a $b] {expr {double($value)}}] ar ai br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "post: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] \
                 [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc yt::post::magnitude {a} {
    lassign $a real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc yt::post::phase_deg {a} {
    lassign $a real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# ============================================================================
# Loop gain
# ============================================================================

# Every crossing of magnitude 1 from above of a loop gain given at rising
# frequencies as a list of {frequency real imaginary}, whose first point
# must have a magnitude over 1, as a list of {margin frequency} in rising
# frequency. Crossings are found with log-linear interpolation; at each the
# phase is taken into the range -360 to 0 degrees and the margin is 180
# degrees plus that phase. A loop gain that never falls to 1 stops the
# script. Callers check the sense of the loop at low frequency themselves.
proc yt::post::crossings {points} {
    if {[llength $points] < 2} {
        error "post: a loop gain needs two points or more"
    }
    lassign [lindex $points 0] frequency real imaginary
    if {[magnitude [list $real $imaginary]] <= 1.0} {
        error "post: the loop gain starts at [magnitude [list $real $imaginary]], not above 1"
    }
    set margins [list]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f0 r0 i0
        lassign $high f1 r1 i1
        set m0 [magnitude [list $r0 $i0]]
        set m1 [magnitude [list $r1 $i1]]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set crossing [expr {$f0 * pow($f1 / $f0, $share)}]
            set p0 [phase_deg [list $r0 $i0]]
            set step [expr {[phase_deg [list $r1 $i1]] - $p0}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$p0 + $share * $step}]
            set phase [expr {$phase - 360.0 * ceil($phase / 360.0)}]
            lappend margins [list [expr {180.0 + $phase}] $crossing]
        }
    }
    if {[llength $margins] == 0} {
        error "post: the loop gain never falls to 1"
    }
    return $margins
}

# The least margin over every crossing and its frequency.
proc yt::post::phase_margin {points} {
    return [lindex [lsort -real -index 0 [crossings $points]] 0]
}

# Loop gain from a closed-loop transfer H = T / (1 + T), as T = H / (1 - H).
# Points where 1 - H is under 1e-4 are left out, since the eight digits that
# wrdata prints leave 1 - H too coarse there; the loop gain is over 1e4 at
# such points.
proc yt::post::loop_from_closed {points} {
    set result [list]
    foreach point $points {
        lassign $point frequency real imaginary
        set rest [list [expr {1.0 - $real}] [expr {-$imaginary}]]
        if {[magnitude $rest] < 1e-4} {
            continue
        }
        lappend result [list $frequency {*}[divide [list $real $imaginary] $rest]]
    }
    if {[llength $result] == 0} {
        error "post: the closed-loop transfer stays within 1e-4 of 1"
    }
    return $result
}

# Loop gain from a test current split between two branches of a node: the
# current that the feedback branch returns over the current that the load
# takes, T = -i_feedback / i_load.
proc yt::post::loop_from_split {points} {
    set result [list]
    foreach point $points {
        lassign $point frequency fr fi lr li
        lassign [divide [list $fr $fi] [list $lr $li]] real imaginary
        lappend result [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    return $result
}

# Capacitance in pF of a branch at a frequency, from its current and its
# node voltage given as {frequency vr vi ir ii}, interpolated in log f.
proc yt::post::capacitance_pf {points frequency} {
    set values [list]
    foreach point $points {
        lassign $point f vr vi ir ii
        lassign [divide [list $ir $ii] [list $vr $vi]] conductance susceptance
        lappend values [list $f [expr {$susceptance / (2.0 * acos(-1) * $f) * 1e12}]]
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lassign $low f0 c0
        lassign $high f1 c1
        if {$f0 <= $frequency && $frequency <= $f1} {
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {$c0 + $share * ($c1 - $c0)}]
        }
    }
    error "post: $frequency Hz lies outside the table"
}

# ============================================================================
# Held range
# ============================================================================

# Least and greatest level over the run of points around the start value of
# the sweep whose error stays within the limit. Points are {sweep error
# level}, in rising sweep order; the point nearest the start must be held.
proc yt::post::held_range {points start limit} {
    set nearest 0
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $start) < abs([lindex $points $nearest 0] - $start)} {
            set nearest $index
        }
        incr index
    }
    if {abs([lindex $points $nearest 1]) > $limit} {
        error "post: the error at the start of the sweep is [lindex $points $nearest 1], over $limit"
    }
    set low $nearest
    while {$low > 0 && abs([lindex $points [expr {$low - 1}] 1]) <= $limit} {
        incr low -1
    }
    set high $nearest
    while {$high < [llength $points] - 1 && abs([lindex $points [expr {$high + 1}] 1]) <= $limit} {
        incr high
    }
    set levels [list]
    foreach point [lrange $points $low $high] {
        lappend levels [lindex $point 2]
    }
    return [list [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] \
                 [expr {$low == 0 || $high == [llength $points] - 1}]]
}

# ============================================================================
# Output
# ============================================================================

proc yt::post::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Entry of a post script: the run folder is the one argument, or else
# SIGNOFF_DIR, as sign-off sets it. Prints every figure of the dict that the
# command returns for that folder, or the reason on stderr and exits 1.
proc yt::post::main {script command arguments} {
    global env
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/$script FOLDER"
        exit 2
    }
    if {[catch {{*}$command $folder} result]} {
        puts stderr "$script: $result"
        exit 1
    }
    dict for {name value} $result {
        figure $name $value
    }
}
