# ============================================================================
# junctions.test  Island junctions of the project netlist, char/junctions.tcl
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project char junctions.tcl]

set diodes [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]
set writer [file join $project char junctions.tcl]

# Runs the writer on a record and a netlist; returns the exit status and
# what it printed.
proc run_writer {record extracted out {swing 0.15}} {
    global diodes writer
    set status [catch {exec tclsh $writer $diodes 0.4 $swing $record $extracted $out 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

# Writes a file of the given text into the test folder; returns its path.
proc case_file {name text} {
    set path [file join [temporary_folder] junctions $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A load on Y and a replica load on r2, each with its body on its drain
set netlist_text {* yt_case, extracted by Magic
.subckt yt_case A Y Y_N VBN VDD VSS
X0 VDD A Y Y sg13_lv_pmos w=1u l=2u
X1 VDD A r2 r2 sg13_lv_pmos w=1u l=2u
X2 Y A r2 VSS sg13_lv_nmos w=1u l=1u
X3 Y_N VBN cs VSS sg13_lv_nmos w=1u l=1u
Cw0 Y VSS 1e-16
.ends yt_case
}

proc record_text {lines} {
    return "# islands.py  NWell islands of yt_case\n[join $lines \n]\n"
}

set island_y   "island 1 net Y area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000"
set island_r2  "island 2 net R2 area_um2 6.0000 perimeter_um 10.000 box 5.000 1.000 7.000 4.000"

# ============================================================================
# Kit model and hand calculation
# ============================================================================

test kit-values {the writer reads ddnwpsub's capacitance terms at xds = 0} -body {
    set kit [yt::junctions::read_kit $diodes]
    list [dict get $kit corner_um] \
        [lmap value [dict get $kit area] {format %.6g $value}] \
        [lmap value [dict get $kit perimeter] {format %.6g $value}] \
        [lmap value [dict get $kit corner] {format %.6g $value}]
} -result {14.4 {7.013e-17 0.3874 0.3357} {4.71301e-16 0.284289 0.637222} {3.89835e-16 0.302915 0.51}}

# A 2 x 3 um island that swings from 0.25 to 0.40 V. By the junction formula, each part
# is C0 phi / (1 - m) ((1 + 0.40 / phi)^(1 - m) - (1 + 0.25 / phi)^(1 - m))
# / 0.15 V: the bottom, 70.13 aF/um2 x 6 um2, phi 0.3357 V, m 0.3874, gives
# 0.3241 fF; the side, 471.3 aF/um x 10 um, phi 0.6372 V, m 0.2843, gives
# 4.1935 fF; the corner, 389.8 aF/um x 14.4 um, phi 0.51 V, m 0.3029, gives
# 4.8374 fF; 9.3550 fF in all.
test hand-swing {one island's capacitance matches the hand calculation} -body {
    set kit [yt::junctions::read_kit $diodes]
    set farads [yt::junctions::island_farads $kit 6.0 10.0 0.25 0.40]
    lmap part {area perimeter corner total} {format %.4f [expr {[dict get $farads $part] * 1e15}]}
} -result {0.3241 4.1935 4.8374 9.3550}

# Held at 0.25 V, each part is C0 / (1 + 0.25 / phi)^m: 0.3392, 4.2898 and
# 4.9747 fF, 9.6036 fF in all.
test hand-held {a net held at VREF takes the capacitance at that voltage} -body {
    set kit [yt::junctions::read_kit $diodes]
    set farads [yt::junctions::island_farads $kit 6.0 10.0 0.25 0.25]
    format %.4f [expr {[dict get $farads total] * 1e15}]
} -result 9.6036

set case_ports {A A_N Y Y_N VBN VBP VDD VSS}

test ranges {VDD, held nets and signal ports take their own ranges} -body {
    global case_ports
    list [yt::junctions::net_range VDD $case_ports 0.4 0.15] \
        [yt::junctions::net_range r2 $case_ports 0.4 0.15] \
        [yt::junctions::net_range IREF $case_ports 0.4 0.15] \
        [yt::junctions::net_range Y_N $case_ports 0.4 0.15]
} -result {{0.4 0.4} {0.25 0.25} {0.25 0.25} {0.25 0.4}}

test range-bias-port {an island on a bias track has no range and fails} -body {
    global case_ports
    catch {yt::junctions::net_range VBN $case_ports 0.4 0.15} message
    set message
} -result {junctions: an island on VBN has no operating range, since VBN is neither VDD, a net held at VREF nor a signal port}

test range-inner-net {an island on an inner net that is not held fails} -body {
    global case_ports
    catch {yt::junctions::net_range cs $case_ports 0.4 0.15} message
    set message
} -result {junctions: an island on cs has no operating range, since cs is neither VDD, a net held at VREF nor a signal port}

# ============================================================================
# Second simulation: the kit's own diode in ngspice
# ============================================================================

# The same island as the kit's ddnwpsub instance: the charge it takes on a
# ramp from 0.25 to 0.40 V, its AC capacitance at 0.25 V and its leakage
# there, which the netlist leaves out, printed for the record; the leakage
# is taken with gmin lowered to 1e-18 S, since ngspice puts the deck's
# 1e-15 S across each of the model's four diodes. The model's
# temperature terms (25 C against its 27 C) move both by about 0.2 %.
test ngspice-diode {the writer's capacitance matches the kit diode in ngspice within 1 %} -body {
    global diodes
    set folder [spice_folder junction_diode]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* ddnwpsub charge" ".include $diodes" ".temp 25" \
        ".options gmin=1e-15 reltol=1e-6" \
        "VN1 n1 0 pwl(0 0.25 1u 0.40)" "XJ1 n1 0 ddnwpsub ab=6p pb=10u" \
        "VN2 n2 0 dc 0.25 ac 1" "XJ2 n2 0 ddnwpsub ab=6p pb=10u" \
        ".control" "tran 1n 1u" "meas tran charge integ i(vn1) from=0 to=1u" \
        "let c_step = -charge / 0.15" "echo \"junction_step_f \$&c_step\"" \
        "ac lin 1 1e6 1e6" "let c_held = -imag(i(vn2)) / (2 * pi * 1e6)" \
        "echo \"junction_held_f \$&c_held\"" "option gmin=1e-18" "op" "let leak = -i(vn2)" \
        "echo \"junction_leak_a \$&leak\"" ".endc" ".end"] "\n"]
    close $channel
    exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder
    set log [yt::post::read_log [file join $folder run.log]]
    set kit [yt::junctions::read_kit $diodes]
    set step [dict get [yt::junctions::island_farads $kit 6.0 10.0 0.25 0.40] total]
    set held [dict get [yt::junctions::island_farads $kit 6.0 10.0 0.25 0.25] total]
    puts [format "junctions: ddnwpsub of 6 um2 and 10 um in ngspice, %.4g F on the step, %.4g F held, %.3g A of leakage at 0.25 V with a gmin of 1e-18 S" \
              [yt::post::single $log junction_step_f] [yt::post::single $log junction_held_f] \
              [yt::post::single $log junction_leak_a]]
    list [expr {abs([yt::post::single $log junction_step_f] / $step - 1) < 0.01}] \
         [expr {abs([yt::post::single $log junction_held_f] / $held - 1) < 0.01}]
} -result {1 1}

# ============================================================================
# Netlist
# ============================================================================

test netlist {one capacitor per island before .ends, on the netlist's spelling of each net} -body {
    set record [case_file ok.txt [record_text [list "cell yt_case islands 2" $island_y $island_r2]]]
    set extracted [case_file yt_case_magic.spice $netlist_text]
    set out [file join [temporary_folder] junctions out yt_case.spice]
    set printed [run_writer $record $extracted $out]
    set text [read_bytes $out]
    list $printed [regexp {Generated by char/junctions.tcl} $text] \
        [regexp -all -inline -line {^CJ.*$} $text] \
        [regexp {\nCJ2 [^\n]*\n\.ends yt_case} $text]
} -result {{0 {junctions: yt_case  islands = 2  added_fF = 18.959}} 1 {{CJ1 Y VSS 9.35501e-15} {CJ2 r2 VSS 9.60362e-15}} 1}

test no-islands {a cell with no pMOS and no island keeps its netlist and gains the header} -body {
    set record [case_file none.txt [record_text [list "cell yt_case islands 0"]]]
    set plain [string map [list "X0 VDD A Y Y sg13_lv_pmos w=1u l=2u\n" "" \
                               "X1 VDD A r2 r2 sg13_lv_pmos w=1u l=2u\n" ""] $netlist_text]
    set extracted [case_file yt_case_plain.spice $plain]
    set out [file join [temporary_folder] junctions none yt_case.spice]
    lappend result [run_writer $record $extracted $out]
    lappend result [regexp -all -line {^CJ} [read_bytes $out]]
} -result {{0 {junctions: yt_case  islands = 0  added_fF = 0.000}} 0}

# ============================================================================
# Records that must fail
# ============================================================================

proc failing {name text {swing 0.15}} {
    global netlist_text
    set extracted [case_file yt_case_magic.spice $netlist_text]
    set out [file join [temporary_folder] junctions $name yt_case.spice]
    file delete -force [file dirname $out]
    if {$text eq "missing"} {
        set record [file join [temporary_folder] junctions no_such_record.txt]
    } else {
        set record [case_file $name.txt $text]
    }
    lassign [run_writer $record $extracted $out $swing] code printed
    return [list $code [file exists $out] $printed]
}

test record-no-islands {a record of no islands fails on a cell whose loads have bodies} -body {
    failing zero_islands [record_text [list "cell yt_case islands 0"]]
} -result {1 0 {junctions: yt_case_magic.spice has a pMOS body on r2, which no island of zero_islands.txt carries}}

test record-island-left-out {a record that leaves out the island of one load fails} -body {
    failing left_out [record_text [list "cell yt_case islands 1" $island_y]]
} -result {1 0 {junctions: yt_case_magic.spice has a pMOS body on r2, which no island of left_out.txt carries}}

test record-island-without-body {an island on a net that holds no pMOS body fails} -body {
    failing no_body [record_text [list "cell yt_case islands 3" $island_y $island_r2 \
        "island 3 net Y_N area_um2 6.0000 perimeter_um 10.000 box 9.000 1.000 11.000 4.000"]]
} -result {1 0 {junctions: island 3 of yt_case is on Y_N, which holds no pMOS body in yt_case_magic.spice}}

test record-island-on-bias {an island on a load whose body sits on a bias track fails} -body {
    global netlist_text
    set text [string map [list "X1 VDD A r2 r2" "X1 VDD A VBN VBN"] $netlist_text]
    set extracted [case_file yt_case_bias.spice $text]
    set record [case_file on_bias.txt [record_text [list "cell yt_case islands 2" $island_y \
        "island 2 net VBN area_um2 6.0000 perimeter_um 10.000 box 5.000 1.000 7.000 4.000"]]]
    set out [file join [temporary_folder] junctions on_bias yt_case.spice]
    run_writer $record $extracted $out
} -result {1 {junctions: an island on VBN has no operating range, since VBN is neither VDD, a net held at VREF nor a signal port}}

test record-missing {a missing record fails and writes nothing} -body {
    failing missing missing
} -match glob -result {1 0 {post: cannot read '*no_such_record.txt'}}

test record-empty {an empty record fails} -body {
    failing empty ""
} -result {1 0 {junctions: empty.txt holds no 'cell NAME islands COUNT' line}}

test record-unknown-net {an island on a net that the netlist lacks fails} -body {
    failing unknown [record_text [list "cell yt_case islands 1" \
        "island 1 net Q area_um2 6.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000"]]
} -result {1 0 {junctions: island 1 of yt_case names the net Q, which is no node of yt_case_magic.spice}}

test record-garbled {an island line with a word for its area fails} -body {
    failing garbled [record_text [list "cell yt_case islands 1" \
        "island 1 net Y area_um2 six perimeter_um 10.000 box 1.000 1.000 3.000 4.000"]]
} -result {1 0 {post: the area on garbled.txt line 3 is not a number: 'six'}}

test record-short {an island line with a field missing fails} -body {
    failing short [record_text [list "cell yt_case islands 1" \
        "island 1 net Y area_um2 6.0 perimeter_um 10.0 box 1.0 1.0 3.0"]]
} -match glob -result {1 0 {junctions: short.txt line 3 is no island line: *}}

test record-count {a record that lists fewer islands than it says fails} -body {
    failing count [record_text [list "cell yt_case islands 2" $island_y]]
} -result {1 0 {junctions: count.txt says 2 islands and lists 1}}

test record-other-cell {a record of another cell fails} -body {
    failing other [record_text [list "cell yt_other islands 1" $island_y]]
} -result {1 0 {junctions: other.txt line 2 names the cell yt_other, not yt_case}}

test record-order {islands numbered out of order fail} -body {
    failing order [record_text [list "cell yt_case islands 2" $island_r2 $island_y]]
} -result {1 0 {junctions: order.txt line 3 numbers an island 2 out of order}}

test record-zero-area {an island of no area fails} -body {
    failing zero [record_text [list "cell yt_case islands 1" \
        "island 1 net Y area_um2 0.0000 perimeter_um 10.000 box 1.000 1.000 3.000 4.000"]]
} -result {1 0 {junctions: zero.txt line 3 gives an island no size}}

test swing-at-vdd {a swing of VDD, just past the range of a swing, fails} -body {
    failing swing [record_text [list "cell yt_case islands 1" $island_y]] 0.4
} -result {1 0 {junctions: the swing of 0.4 V does not lie inside VDD = 0.4 V}}

test swing-inside {a swing just inside VDD passes} -body {
    lindex [failing inside [record_text [list "cell yt_case islands 2" $island_y $island_r2]] 0.395] 0
} -result 0

test diodes-garbled {diode models without ddnwpsub fail} -body {
    set path [case_file diodes.lib "* no isolation box here\n.model darea D (is=1e-19)\n"]
    catch {yt::junctions::read_kit $path} message
    set message
} -result {junctions: the diode models hold no subcircuit ddnwpsub}

test usage {a call with too few arguments fails} -body {
    set status [catch {exec tclsh $writer 2>@1} output]
    list $status [lindex $::errorCode 2]
} -result {1 2}

# ============================================================================
# Fanout-one delay with and without the junctions
# ============================================================================

# The delay bench at tt_10n on yt_buf_x1 from Magic's netlist and from the
# project netlist, with the schematic yt_bias and yt_maj3_x1 in both. The
# delay moves by ln2 dC V_SW / ISS, where dC is the junction on the measured
# stage's output, computed here from the island record's area and perimeter
# by the test's own formula, so that a wrong capacitor in the netlist shows. The driving
# stage's outputs slow by as much, which makes the measured edge slower and
# adds to the shift, so the ratio lies above 1; it must lie within 0.75 to
# 1.5, which a factor of 2 in dC leaves.

# Junction of an island swinging from 0.25 to 0.40 V, by the hand formula
# of hand-swing with the kit's values written out.
proc hand_junction {area perimeter} {
    set total 0.0
    foreach {zero grading built_in} [list [expr {70.13e-18 * $area}] 0.3874 0.3357 \
                                          [expr {471.3008e-18 * $perimeter}] 0.2842892 0.6372219 \
                                          [expr {389.8354e-18 * 14.4}] 0.3029153 0.51] {
        set charge {}
        foreach volts {0.25 0.40} {
            lappend charge [expr {$built_in / (1 - $grading) * pow(1 + $volts / $built_in, 1 - $grading)}]
        }
        set total [expr {$total + $zero * ([lindex $charge 1] - [lindex $charge 0]) / 0.15}]
    }
    return $total
}
proc delay_run {name buffer} {
    global env project
    set folder [spice_folder $name]
    set channel [open [file join $folder cells.spice] w]
    puts $channel [schematic_cells {yt_bias yt_maj3_x1}]
    puts $channel [read_bytes $buffer]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* $name at tt_10n" ".lib cornerMOSlv.lib mos_tt" ".temp 25" \
                             ".param vdd=0.4" ".param iss=1e-08" ".include cells.spice" \
                             [deck_body [file join $project benches delay.sp]]] "\n"]
    close $channel
    set env(PDK) ihp-sg13g2
    exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder
    set log [yt::post::read_log [file join $folder run.log]]
    if {![regexp -line {^buf_rise_ns = (\S+)$} $log -> rise]
        || ![regexp -line {^buf_fall_ns = (\S+)$} $log -> fall]} {
        error "junctions: the delay run $name printed no buffer delays"
    }
    return [expr {([yt::post::number $rise "the rise delay"] + [yt::post::number $fall "the fall delay"]) / 2}]
}

test delay-shift {the buffer's delay moves by ln2 dC V_SW / ISS} -body {
    set magic   [file join $project build extracted yt_buf_x1.spice]
    set project_netlist [file join $project build netlist yt_buf_x1.spice]
    set record  [file join $project build islands yt_buf_x1.txt]
    if {![regexp -line {^island \d+ net Y area_um2 (\S+) perimeter_um (\S+) } [read_bytes $record] -> area perimeter]} {
        error "junctions: the island record of yt_buf_x1 has no island on Y"
    }
    set added [hand_junction $area $perimeter]
    set before [delay_run delay_magic $magic]
    set after  [delay_run delay_project $project_netlist]
    set expected [expr {log(2) * $added * 0.15 / 1e-08 * 1e9}]
    set ratio [expr {($after - $before) / $expected}]
    puts [format "junctions: delay %.1f ns without and %.1f ns with the junctions, shift %.1f ns against %.1f ns from ln2 dC V_SW / ISS for %.2f fF, ratio %.2f" \
              $before $after [expr {$after - $before}] $expected [expr {$added * 1e15}] $ratio]
    expr {$ratio > 0.75 && $ratio < 1.5}
} -result 1

cleanupTests
