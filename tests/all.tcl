# ============================================================================
# all.tcl  Runs every tcltest file and prints the closing count
# ============================================================================
#
# Each file runs in its own tclsh; the counts come from tcltest's summary
# line, and a file that prints none counts as a failure.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set misses [list]

# Listed misses: file, test name and reason
set listed [dict create]
set channel [open [file join $here misses.txt] r]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
        puts "all.tcl: misses.txt holds a line that names no file, test and reason: '$line'"
        exit 1
    }
    dict set listed "$file $name" $reason
}
close $channel

foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
             $output -> total pass skip fail]} {
        incr passed $pass
        incr skipped $skip
        set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
        foreach {line test} $failures {
            if {[dict exists $listed "$name $test"]} {
                lappend misses "$name $test: [dict get $listed "$name $test"]"
                incr fail -1
            }
        }
        foreach key [dict keys $listed "$name *"] {
            set test [lindex $key 1]
            if {[lsearch -exact $failures $test] < 0} {
                puts "all.tcl: the listed miss $key passes or did not run; take it off tests/misses.txt"
                incr fail
            }
        }
        incr failed $fail
    } else {
        puts "all.tcl: $name printed no tcltest summary"
        incr failed
    }
}

foreach miss $misses {
    puts "listed miss: $miss"
}
puts "$passed passed, $failed failed, $skipped skipped, [llength $misses] listed misses"
exit [expr {$failed > 0}]
