# ============================================================================
# check.tcl  Reading and checking of generator parameters
# ============================================================================
#
# Plain Tcl with no Magic command, so that tclsh runs its unit tests.

namespace eval yt::params {
    variable names {
        tail_w tail_l maj3_tail_w pair_w pair_l
        level1_w level1_l level1_series level2_w level2_l level2_series
        level3_w level3_l level3_series
        load_w load_l maj3_load_l stack_depth guard_width copy_spacing
    }
}

# ============================================================================
# Reading
# ============================================================================

proc yt::params::read_file {path} {
    variable names
    if {![file readable $path]} {
        error "params: cannot read file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # One name and one value a line
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $line -> name value]} {
            error "params: line $number of '$path' is not 'name value': $line"
        }
        if {$name ni $names} {
            error "params: line $number of '$path' names unknown parameter '$name'"
        }
        if {[dict exists $values $name]} {
            error "params: line $number of '$path' sets parameter '$name' twice"
        }
        dict set values $name $value
    }

    foreach name $names {
        if {![dict exists $values $name]} {
            error "params: parameter '$name' is missing from '$path'"
        }
    }
    return $values
}

# ============================================================================
# Checking
# ============================================================================

proc yt::params::on_grid {value {step ""}} {
    if {$step eq ""} {
        set step $::yt::template::grid
    }
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc yt::params::need_number {name value} {
    if {![string is double -strict $value]} {
        error "parameter $name: '$value' is not a number"
    }
}

proc yt::params::need_length {name value floor} {
    need_number $name $value
    if {![on_grid $value]} {
        error "parameter $name: $value um is off the $::yt::template::grid um grid"
    }
    if {$value < $floor - 1e-9} {
        error "parameter $name: $value um is under the minimum of $floor um"
    }
}

# The kit's device generator draws a device symmetric about its centre on
# the grid, and so rounds a width or length of an odd number of grid steps
# up by one step. Such a size stops the run instead.
proc yt::params::need_device_size {name value floor} {
    need_length $name $value $floor
    set step $::yt::template::device_step
    if {![on_grid $value $step]} {
        error "parameter $name: $value um is off the $step um step of the kit's\
               device generator"
    }
}

# A count in decimal digits alone; returns it without leading zeros, which
# Tcl's expr would read as octal.
proc yt::params::need_count {name value floor} {
    if {![regexp {^[0-9]+$} $value]} {
        error "parameter $name: '$value' is not a whole number"
    }
    set count [scan $value %d]
    if {$count < $floor} {
        error "parameter $name: $value is under the minimum of $floor"
    }
    return $count
}

proc yt::params::check {values} {
    upvar #0 ::yt::template::rule rule

    # Device widths and lengths
    foreach device {tail pair level1 level2 level3 load} {
        need_device_size ${device}_w [dict get $values ${device}_w] $rule(W.min)
        need_device_size ${device}_l [dict get $values ${device}_l] $rule(L.min)
    }
    need_device_size maj3_tail_w [dict get $values maj3_tail_w] $rule(W.min)
    need_device_size maj3_load_l [dict get $values maj3_load_l] $rule(L.min)

    # Fingers in series of each level
    foreach level {level1 level2 level3} {
        dict set values ${level}_series \
            [need_count ${level}_series [dict get $values ${level}_series] 1]
    }

    # Stack depth
    set depth [dict get $values stack_depth]
    if {![string is integer -strict $depth]} {
        error "parameter stack_depth: '$depth' is not a whole number"
    }
    if {$depth < 1} {
        error "parameter stack_depth: $depth is under the minimum of 1"
    }
    if {$depth > $::yt::template::max_levels} {
        error "parameter stack_depth: $depth levels are deeper than the\
               template holds ($::yt::template::max_levels)"
    }

    # Guard ring and copy spacing
    set ring_floor [expr {$rule(Cnt.a) + 2 * $rule(Cnt.c)}]
    need_length guard_width [dict get $values guard_width] $ring_floor
    need_length copy_spacing [dict get $values copy_spacing] \
        $::yt::template::min_copy_space
    return $values
}
