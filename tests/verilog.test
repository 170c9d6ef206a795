# ============================================================================
# verilog.test  Compiles and exercises the Verilog functional models
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test tools-present {Icarus Verilog is on this machine} -body {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} -result {1 1}

# Every committed model compiles with and without its supply ports
foreach path [lsort [glob -directory [file join $project verilog] *.v]] {
    set cell [file rootname [file tail $path]]
    foreach define {{} USE_POWER_PINS} {
        set label [expr {$define eq "" ? "plain" : "power"}]
        test compile-$cell-$label "$cell compiles ($label ports)" -body {
            set out [file join [temporary_folder] $cell.$label.vvp]
            set flags [list -g2012 -o $out]
            if {$define ne ""} {lappend flags -D$define}
            exec iverilog {*}$flags $path 2>@1
            file exists $out
        } -result 1
    }
}

test buffer-truth-table {yt_buf_x1 gives Y = A and Y_N = !A} -body {
    set out [file join [temporary_folder] buffer_tb.vvp]
    exec iverilog -g2012 -o $out [file join $project verilog yt_buf_x1.v] \
        [file join $cases yt_buf_x1_tb.v] 2>@1
    set printed [exec vvp -n $out 2>@1]
    lindex [regexp -inline -line {^errors = \d+$} $printed] 0
} -result {errors = 0}

cleanupTests
