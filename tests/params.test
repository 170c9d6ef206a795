# ============================================================================
# params.test  Reading and checking of generator parameters
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc check_file {path} {
    return [::yt::params::check [::yt::params::read_file $path]]
}

proc check_value {name value} {
    return [check_file [params_with $name $value]]
}

# ============================================================================
# Defaults
# ============================================================================

test defaults-pass {the default parameter file reads and checks} -body {
    set values [check_file [file join $project gen params.tcl]]
    expr {[lsort [dict keys $values]] eq [lsort $::yt::params::names]}
} -result 1

# ============================================================================
# Limits, just past and just inside
# ============================================================================

# Device sizes step by 0.01 um, the other lengths by the 0.005 um grid.
foreach {name floor past step} {
    tail_w       0.15 0.145 0.01
    tail_l       0.13 0.125 0.01
    maj3_tail_w  0.15 0.145 0.01
    pair_w       0.15 0.145 0.01
    pair_l       0.13 0.125 0.01
    level1_w     0.15 0.145 0.01
    level1_l     0.13 0.125 0.01
    level2_w     0.15 0.145 0.01
    level2_l     0.13 0.125 0.01
    level3_w     0.15 0.145 0.01
    level3_l     0.13 0.125 0.01
    load_w       0.15 0.145 0.01
    load_l       0.13 0.125 0.01
    maj3_load_l  0.13 0.125 0.01
    guard_width  0.30 0.295 0.005
    copy_spacing 5.00 4.995 0.005
} {
    test minimum-past-$name "$name just under its minimum stops the run" -body {
        check_value $name $past
    } -returnCodes error -match glob -result "parameter $name: $past um is under the minimum*"

    test minimum-inside-$name "$name at its minimum is taken" -body {
        dict get [check_value $name $floor] $name
    } -result $floor

    test grid-past-$name "$name off the grid stops the run" -body {
        check_value $name [expr {$floor + 0.002}]
    } -returnCodes error -match glob -result "parameter $name: * is off the 0.005 um grid"

    test grid-inside-$name "$name one step above its minimum is taken" -body {
        dict get [check_value $name [format %.3f [expr {$floor + $step}]]] $name
    } -result [format %.3f [expr {$floor + $step}]]

    if {$step > 0.005} {
        test step-past-$name "$name one grid step off the device step stops the run" -body {
            check_value $name [format %.3f [expr {$floor + 0.005}]]
        } -returnCodes error -result "parameter $name: [format %.3f [expr {$floor + 0.005}]]\
            um is off the 0.01 um step of the kit's device generator"
    }

    test number-$name "$name that is not a number stops the run" -body {
        check_value $name 0.6x
    } -returnCodes error -result "parameter $name: '0.6x' is not a number"
}

test depth-past {a stack deeper than the template holds stops the run} -body {
    check_value stack_depth 4
} -returnCodes error -match glob -result "parameter stack_depth: 4 levels are deeper than*"

test depth-inside {the deepest stack the template holds is taken} -body {
    dict get [check_value stack_depth 3] stack_depth
} -result 3

test depth-floor-past {a stack of no level stops the run} -body {
    check_value stack_depth 0
} -returnCodes error -result "parameter stack_depth: 0 is under the minimum of 1"

test depth-floor-inside {a stack of one level is taken} -body {
    dict get [check_value stack_depth 1] stack_depth
} -result 1

test depth-fraction {a stack depth that is no whole number stops the run} -body {
    check_value stack_depth 2.5
} -returnCodes error -result "parameter stack_depth: '2.5' is not a whole number"

# ============================================================================
# Fingers in series
# ============================================================================

# A count is read in decimal digits alone and returned without leading
# zeros, since Tcl's expr reads 010 as 8 and 0x2 as 2.
foreach name {level1_series level2_series level3_series} {
    test count-past-$name "$name of no finger stops the run" -body {
        check_value $name 0
    } -returnCodes error -result "parameter $name: 0 is under the minimum of 1"

    test count-inside-$name "$name of one finger is taken" -body {
        dict get [check_value $name 1] $name
    } -result 1

    test count-fraction-$name "$name that is no whole number stops the run" -body {
        check_value $name 1.5
    } -returnCodes error -result "parameter $name: '1.5' is not a whole number"

    test count-negative-$name "$name below zero stops the run" -body {
        check_value $name -2
    } -returnCodes error -result "parameter $name: '-2' is not a whole number"

    test count-word-$name "$name written as a word stops the run" -body {
        check_value $name two
    } -returnCodes error -result "parameter $name: 'two' is not a whole number"

    test count-hexadecimal-$name "$name in hexadecimal stops the run" -body {
        check_value $name 0x2
    } -returnCodes error -result "parameter $name: '0x2' is not a whole number"

    test count-leading-zero-$name "$name with a leading zero is read as decimal" -body {
        dict get [check_value $name 010] $name
    } -result 10
}

# ============================================================================
# Garbled and missing files
# ============================================================================

test garbled-no-value {a line with a name and no value stops the run} -body {
    check_file [file join $cases garbled_no_value.params]
} -returnCodes error -match glob -result "params: line 2 of * is not 'name value': tail_w"

test garbled-command {a value written as a Tcl command is refused as data} -body {
    check_file [file join $cases garbled_command.params]
} -returnCodes error -match glob -result "params: line 2 of * is not 'name value': *"

test unknown-name {an unknown parameter stops the run} -body {
    set path [file join [temporary_folder] unknown.params]
    set channel [open $path w]
    puts $channel "tail_x 0.6"
    close $channel
    check_file $path
} -returnCodes error -match glob -result "*names unknown parameter 'tail_x'"

test duplicate-name {a parameter set twice stops the run} -body {
    set path [file join [temporary_folder] twice.params]
    file copy -force [file join $project gen params.tcl] $path
    set channel [open $path a]
    puts $channel "tail_w 0.6"
    close $channel
    check_file $path
} -returnCodes error -match glob -result "*sets parameter 'tail_w' twice"

test missing-name {a parameter left out stops the run} -body {
    set path [file join [temporary_folder] short.params]
    set channel [open $path w]
    puts $channel "tail_w 0.6"
    close $channel
    check_file $path
} -returnCodes error -result "params: parameter 'tail_l' is missing from '[file join [temporary_folder] short.params]'"

# The default file with one line left out, for each level size and count
foreach name {level1_w level1_l level1_series level2_w level2_l level2_series
              level3_w level3_l level3_series} {
    test missing-$name "$name left out of the file stops the run" -body {
        set path [file join [temporary_folder] without_$name.params]
        set channel [open [file join $project gen params.tcl] r]
        set lines [lsearch -all -inline -not -regexp [split [read $channel] "\n"] "^${name}\\s"]
        close $channel
        set channel [open $path w]
        puts $channel [join $lines "\n"]
        close $channel
        check_file $path
    } -returnCodes error -result "params: parameter '$name' is missing from\
        '[file join [temporary_folder] without_$name.params]'"
}

test missing-file {a parameter file that does not exist stops the run} -body {
    check_file [file join [temporary_folder] none.params]
} -returnCodes error -match glob -result "params: cannot read file *none.params'"

cleanupTests
