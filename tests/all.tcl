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

foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
             $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
    } else {
        puts "all.tcl: $name printed no tcltest summary"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
