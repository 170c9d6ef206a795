# ============================================================================
# liberty.test  Liberty writer: corners, LEF, Verilog and functions
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project char liberty.tcl]

set limits_path [file join $project signoff yt.limits.toml]

# A copy of the committed LEF and Verilog views under the temporary folder;
# returns its path.
proc views_copy {} {
    global project
    set views [file join [temporary_folder] views_[incr ::copies]]
    foreach folder {lef verilog} {
        file mkdir [file join $views $folder]
        foreach path [glob -directory [file join $project $folder] *] {
            file copy $path [file join $views $folder]
        }
    }
    return $views
}

# The same with one pattern of one file replaced.
proc views_with {kind cell pattern replacement} {
    set views [views_copy]
    set extension [expr {$kind eq "lef" ? "lef" : "v"}]
    set path [file join $views $kind $cell.$extension]
    set text [read_bytes $path]
    set changed [regsub -all -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "liberty.test: '$pattern' is not in $cell.$extension"
    }
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $views
}

# The limits text with a pattern replaced in every corner, written to a
# file; returns its path.
proc limits_with {pattern replacement} {
    set text [read_bytes $::limits_path]
    set changed [regsub -all -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "liberty.test: '$pattern' is not in the limits"
    }
    set path [file join [temporary_folder] limits_[incr ::copies].toml]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}

proc write_to {limits views cells} {
    set out [file join [temporary_folder] lib_[incr ::copies]]
    yt::liberty::write $limits $views $out $cells
    return $out
}

# ============================================================================
# Committed views
# ============================================================================

test committed-corners {one file for each corner of the specification} -body {
    set out [write_to $limits_path $project {yt_buf_x1 yt_maj3_x1}]
    lsort [lmap path [glob -directory $out *.lib] {file tail $path}]
} -result {yt_stscl_ff_100p.lib yt_stscl_ff_10n.lib yt_stscl_ss_100p.lib yt_stscl_ss_10n.lib yt_stscl_tt_100p.lib yt_stscl_tt_10n.lib}

test committed-header {the header holds the corner's conditions} -body {
    set out [write_to $limits_path $project yt_buf_x1]
    set text [read_bytes [file join $out yt_stscl_tt_100p.lib]]
    list [regexp -line {^library \(yt_stscl_tt_100p\) \{$} $text] \
         [regexp -line {^\s+nom_voltage\s+: 0.4;$} $text] \
         [regexp -line {^\s+nom_temperature\s+: 25;$} $text] \
         [regexp -line {^\s+default_operating_conditions : tt_100p;$} $text] \
         [regexp -line {100 pA per gate} $text] \
         [regexp -line {Written by char/liberty.tcl} $text]
} -result {1 1 1 1 1 1}

test committed-cells {areas and functions of the buffer and the maj3} -body {
    set cells [yt::liberty::read_cells $project {yt_buf_x1 yt_maj3_x1}]
    lmap cell $cells {
        list [dict get $cell name] [yt::liberty::plain [dict get $cell area]] \
             [dict get $cell functions]
    }
} -result {{yt_buf_x1 101.6064 {Y A Y_N !A}} {yt_maj3_x1 293.9328 {Y {(A & B) | (A & C) | (B & C)} Y_N {!((A & B) | (A & C) | (B & C))}}}}

test committed-bias-left-out {VBN and VBP are no pin of the Liberty} -body {
    set out [write_to $limits_path $project yt_buf_x1]
    set text [read_bytes [file join $out yt_stscl_ss_10n.lib]]
    list [regexp {pin \(VBN\)} $text] [regexp {pin \(VBP\)} $text] \
         [regexp {pg_pin \(VDD\)} $text] [regexp {pg_pin \(VSS\)} $text]
} -result {0 0 1 1}

# ============================================================================
# Functions
# ============================================================================

test function-precedence {Verilog binds & before ^ before |} -body {
    list [yt::liberty::liberty_text [yt::liberty::parse "A | B & C"]] \
         [yt::liberty::liberty_text [yt::liberty::parse "A & B | C"]] \
         [yt::liberty::liberty_text [yt::liberty::parse "A ^ B & C"]] \
         [yt::liberty::liberty_text [yt::liberty::parse "~(A ^ B)"]]
} -result {{A | (B & C)} {(A & B) | C} {A ^ (B & C)} {!(A ^ B)}}

test function-garbled {a conditional is no function the writer knows} -body {
    yt::liberty::parse "A ? B : C"
} -returnCodes error -match glob -result {*garbled at '?'*}

test function-ends-early {an operator with no operand stops the writer} -body {
    yt::liberty::parse "A &"
} -returnCodes error -match glob -result {*ends early*}

test function-open {an open parenthesis stops the writer} -body {
    yt::liberty::parse "(A | B"
} -returnCodes error -match glob -result {*open parenthesis*}

test function-loop {an output that reads itself stops the writer} -body {
    yt::liberty::resolve Y {Y {not Y_N} Y_N {not Y}} {A A_N}
} -returnCodes error -match glob -result {*reads itself*}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test missing-limits {a missing limits file stops the writer} -body {
    write_to [file join [temporary_folder] none.toml] $project yt_buf_x1
} -returnCodes error -match glob -result {*cannot read*}

test missing-lef {a cell with no LEF stops the writer} -body {
    write_to $limits_path $project yt_absent_x1
} -returnCodes error -match glob -result {*cannot read*yt_absent_x1.lef*}

test missing-verilog {a cell with no Verilog model stops the writer} -body {
    set views [views_copy]
    file delete [file join $views verilog yt_buf_x1.v]
    write_to $limits_path $views yt_buf_x1
} -returnCodes error -match glob -result {*cannot read*yt_buf_x1.v*}

test garbled-size {a SIZE that is no number stops the writer} -body {
    write_to $limits_path [views_with lef yt_buf_x1 {^  SIZE [0-9.]+} {  SIZE 23,520}] yt_buf_x1
} -returnCodes error -match glob -result {*width of yt_buf_x1 is not a number*}

test size-zero {a width of zero, just past the least, stops the writer} -body {
    write_to $limits_path [views_with lef yt_buf_x1 {^  SIZE [0-9.]+} {  SIZE 0.000}] yt_buf_x1
} -returnCodes error -match glob -result {*not above zero*}

test missing-size {a macro with no SIZE stops the writer} -body {
    write_to $limits_path [views_with lef yt_buf_x1 {^  SIZE .*$} {}] yt_buf_x1
} -returnCodes error -match glob -result {*has no SIZE*}

test missing-direction {a pin with no DIRECTION stops the writer} -body {
    write_to $limits_path [views_with lef yt_buf_x1 {^    DIRECTION OUTPUT ;$} {}] yt_buf_x1
} -returnCodes error -match glob -result {*pin Y of yt_buf_x1 has no DIRECTION*}

test missing-assign {an output that the model does not assign stops the writer} -body {
    write_to $limits_path [views_with verilog yt_buf_x1 {^\s*assign Y_N.*$} {}] yt_buf_x1
} -returnCodes error -match glob -result {*assigns no Y_N*}

test unknown-name {a function that reads no input pin stops the writer} -body {
    write_to $limits_path [views_with verilog yt_buf_x1 {= A;} {= B;}] yt_buf_x1
} -returnCodes error -match glob -result {*reads 'B', which is no input pin*}

test pins-disagree {an input of the model that the LEF lacks stops the writer} -body {
    write_to $limits_path [views_with verilog yt_buf_x1 {input  A, A_N;} {input  A, A_N, B;}] yt_buf_x1
} -returnCodes error -match glob -result {*inputs of yt_buf_x1 are {A A_N} in its LEF and {A A_N B}*}

test no-corner {limits with no corner stop the writer} -body {
    write_to [limits_with {^\[\[corner\]\]$} {[[nocorner]]}] $project yt_buf_x1
} -returnCodes error -match glob -result {*no \[\[corner\]\]*}

test missing-vdd {a corner with no vdd stops the writer} -body {
    write_to [limits_with {^vdd .*$} {}] $project yt_buf_x1
} -returnCodes error -match glob -result {*has no 'vdd'*}

test garbled-vdd {a vdd that is no number stops the writer} -body {
    write_to [limits_with {^vdd .*$} {vdd     = "0.4"}] $project yt_buf_x1
} -returnCodes error -match glob -result {*vdd at line * is not a number*}

test garbled-params {params that are no inline table stop the writer} -body {
    write_to [limits_with {^params .*$} {params  = iss}] $project yt_buf_x1
} -returnCodes error -match glob -result {*not an inline table*}

test missing-iss {a corner with no tail current stops the writer} -body {
    write_to [limits_with {^params .*$} {params  = {ibias = 1e-08}}] $project yt_buf_x1
} -returnCodes error -match glob -result {*has no params.iss*}

test iss-zero {a tail current of zero, just past the least, stops the writer} -body {
    write_to [limits_with {^params .*$} {params  = {iss = 0}}] $project yt_buf_x1
} -returnCodes error -match glob -result {*iss 0.0, not above zero*}

test garbled-lib {a lib entry of two paths stops the writer} -body {
    write_to [limits_with {^lib .*$} {lib     = ["a.lib", "b.lib"]}] $project yt_buf_x1
} -returnCodes error -match glob -result {*not a list of one path*}

# ============================================================================
# The script
# ============================================================================

test script-writes-nothing {a bad cell stops the script with no file written} -body {
    set out [file join [temporary_folder] script_out]
    file delete -force $out
    set status [catch {
        exec tclsh [file join $project char liberty.tcl] $limits_path $project $out \
            yt_buf_x1 yt_absent_x1 2>@1
    } output]
    list $status [file exists $out] [string match {*cannot read*yt_absent_x1.lef*} $output]
} -result {1 0 1}

cleanupTests
