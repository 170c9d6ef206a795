# ============================================================================
# tailleak_sim.test  Tail leakage bench against second simulations at ff_100p
# ============================================================================
#
# The bench runs on the project netlists at ff_100p, where the tails leak
# most, and each tail has a second simulation on copies of the CDL.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project benches post.tcl]

set corner    ff_100p
set tolerance 0.02                     ;# relative, bench against second simulation
set bench     [deck_body [file join $project benches tailleak.sp]]
lassign [corner_values $corner] process iss

# ============================================================================
# Readers
# ============================================================================

# Every value that the text prints as "name = number", in order; a line of
# the name with anything but a number after "=" stops the test.
proc printed {text name} {
    set values [list]
    foreach fields [yt::post::tagged $text $name 2] {
        lassign $fields equals value
        if {$equals ne "="} {
            error "tailleak_sim: '$name' is not printed as 'name = number'"
        }
        lappend values [yt::post::number $value $name]
    }
    return $values
}

# The one value printed under the name; never or twice stops the test.
proc figure {text name} {
    set values [printed $text $name]
    if {[llength $values] != 1} {
        error "tailleak_sim: '$name' is printed [llength $values] times, not once"
    }
    return [lindex $values 0]
}

proc relative {value reference} {
    return [expr {abs($value / $reference - 1)}]
}

# ============================================================================
# Bench run
# ============================================================================

set folder [run_netlists tailleak_$corner $bench $corner]
set log    [yt::post::read_log [file join $folder run.log]]
foreach tail {buf maj3 bias} {
    set ratio($tail) [figure $log tail_ratio_$tail]
    set vds($tail)   [expr {[figure $log tail_vds_${tail}_mv] / 1000}]
    puts [format "tailleak_sim: bench, %-4s tail %.4f ISS at V_DS %.1f mV" $tail $ratio($tail) [expr {1000 * $vds($tail)}]]
}

test row-figure {tail_ratio is printed once per tail, in the order buf, maj3, bias} -body {
    expr {[printed $log tail_ratio] eq [list $ratio(buf) $ratio(maj3) $ratio(bias)]}
} -result 1

# ============================================================================
# Modified copies of the cells and of the bench
# ============================================================================

# A cell's CDL with its tail's source, the tail line with its source on VSS,
# on an extra last port TS; a tail of fingers in series has one such line.
proc metered {cell} {
    set text [schematic_cells $cell]
    set text [regsub -line "^(\\.SUBCKT $cell .*)$" $text "\\1 TS"]
    set text [string map [list ".SUBCKT $cell " ".SUBCKT ${cell}_metered " \
                              ".ENDS $cell" ".ENDS ${cell}_metered"] $text]
    if {[regsub -all -line {^(XMT(?:_\d+)?\s+\S+\s+VBN\s+)VSS(\s+VSS\s)} $text {\1TS\2} text] != 1} {
        error "tailleak_sim: no single tail line from VBN to VSS in cdl/$cell.cdl"
    }
    return $text
}

# yt_bias with the source of MT1, the gate of MCF and the drain of MSU on
# ports TS, MCFG and MSUD.
proc metered_bias {} {
    set text [schematic_cells yt_bias]
    set text [string map {
        ".SUBCKT yt_bias IREF VREF VBN VBP VDD VSS" ".SUBCKT yt_bias_metered IREF VREF VBN VBP VDD VSS TS MCFG MSUD"
        ".ENDS yt_bias" ".ENDS yt_bias_metered"} $text]
    foreach {pattern replacement what} {
        {^(XMT1(?:_\d+)?\s+\S+\s+VBN\s+)VSS(\s)} {\1TS\2}   "the source of MT1"
        {^(XMCF(?:_\d+)?\s+IREF\s+)VBN(\s)}      {\1MCFG\2} "the gate of MCF"
        {^(XMSU\s+)VBN(\s)}                      {\1MSUD\2} "the drain of MSU"
    } {
        if {[regsub -all -line $pattern $text $replacement text] < 1} {
            error "tailleak_sim: $what in cdl/yt_bias.cdl has moved"
        }
    }
    return $text
}

# The bench with its .control block replaced and one instance line, given
# by its name and cell, replaced by the text given.
proc bench_with {body control replaced} {
    set start [string first ".control" $body]
    set end   [string first ".endc" $body]
    set body  "[string range $body 0 [expr {$start - 1}]]$control\n[string range $body [expr {$end + 5}] end]"
    foreach {instance cell text} $replaced {
        if {[regsub -line "^$instance\\s+(.*\\s)$cell\\s*\$" $body $text body] != 1} {
            error "tailleak_sim: no $instance line of $cell in benches/tailleak.sp"
        }
    }
    return $body
}

# ============================================================================
# Tail of yt_buf_x1 against a lone copy of its CDL tail
# ============================================================================

# The tail lines of the CDL, one device or fingers in series, with their
# drain on CS, gate and source on VSS, the drain held at the bench's V_DS.
proc lone_tail {cell} {
    global project
    set lines [list]
    foreach line [split [schematic_cells $cell] "\n"] {
        if {[regexp {^XMT(_\d+)?\s} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "tailleak_sim: no tail line MT in cdl/$cell.cdl"
    }
    return [join [list ".subckt lone_tail CS VBN VSS" {*}$lines ".ends lone_tail"] "\n"]
}

set deck [join [list [lone_tail yt_buf_x1] ".options gmin=1e-15" ".csparam iss = {iss}" \
                   "VD drain 0 [format %.6f $vds(buf)]" "XT drain 0 0 lone_tail" \
                   ".control" "op" "let ratio = -i(vd) / iss" {echo "lone_ratio = $&ratio"} \
                   ".endc" ".end"] "\n"]
set lone_folder [run_schematic tailleak_lone_$corner $deck $corner {}]
set lone [figure [yt::post::read_log [file join $lone_folder run.log]] lone_ratio]
puts [format "tailleak_sim: lone tail of yt_buf_x1 %.4f ISS at V_DS %.1f mV" $lone [expr {1000 * $vds(buf)}]]

test buf-lone-tail {the tail of yt_buf_x1 within 2 % of a lone copy of its CDL tail} -body {
    list [expr {$lone > 0}] [expr {[relative $ratio(buf) $lone] <= $tolerance}]
} -result {1 1}

# ============================================================================
# VSS and IREF pin currents against the devices' own
# ============================================================================

set control {
.control
op
let buf_vss   = i(vssb)
let buf_tail  = i(vtsb)
let maj3_vss  = i(vssm)
let maj3_tail = i(vtsm)
let bias_pin  = -i(viref)
let bias_mt1  = i(vts1)
let bias_mcf  = i(vmcf)
let bias_msu  = i(vmsu)
echo "buf_vss = $&buf_vss"
echo "buf_tail = $&buf_tail"
echo "maj3_vss = $&maj3_vss"
echo "maj3_tail = $&maj3_tail"
echo "bias_pin = $&bias_pin"
echo "bias_mt1 = $&bias_mt1"
echo "bias_mcf = $&bias_mcf"
echo "bias_msu = $&bias_msu"
.endc
}
set netlist [bench_with $bench $control {
    XBUF  yt_buf_x1  "XBUF \\1tsb yt_buf_x1_metered\nVTSB tsb 0 0"
    XMAJ  yt_maj3_x1 "XMAJ \\1tsm yt_maj3_x1_metered\nVTSM tsm 0 0"
    XBIAS yt_bias    "XBIAS \\1ts1 mcfg msud yt_bias_metered\nVTS1 ts1 0 0\nVMCF mcfg vbn 0\nVMSU msud vbn 0"
}]
set cells [join [list [metered yt_buf_x1] [metered yt_maj3_x1] [metered_bias]] "\n"]
set metered_folder [run_schematic tailleak_metered_$corner "$cells\n$netlist" $corner {}]
set metered_log [yt::post::read_log [file join $metered_folder run.log]]
foreach name {buf_vss buf_tail maj3_vss maj3_tail bias_pin bias_mt1 bias_mcf bias_msu} {
    set current($name) [figure $metered_log $name]
}
foreach tail {buf maj3} {
    puts [format "tailleak_sim: schematic %-4s tail %.4f ISS, %.3g A beside it at VSS" \
              $tail [expr {$current(${tail}_tail) / $iss}] $current(${tail}_vss)]
}
puts [format "tailleak_sim: schematic IREF pin %.4f ISS: MT1 %.4f, MCF's gate %.4f, MSU %.4f" \
          [expr {$current(bias_pin) / $iss}] [expr {$current(bias_mt1) / $iss}] \
          [expr {$current(bias_mcf) / $iss}] [expr {$current(bias_msu) / $iss}]]

test vss-beside-tail {the VSS pin takes under 1E-3 of the tail beside it, and the maj3 tail is the bench's within 2 %} -body {
    list [expr {abs($current(buf_vss)) < 1e-3 * $current(buf_tail)}] \
         [expr {abs($current(maj3_vss)) < 1e-3 * $current(maj3_tail)}] \
         [expr {[relative $ratio(maj3) [expr {$current(maj3_tail) / $iss}]] <= $tolerance}]
} -result {1 1 1}

test bias-pin {the IREF pin current is MT1's with MCF's gate current, within 2 %} -body {
    set parts [expr {($current(bias_mt1) + $current(bias_mcf)) / $iss}]
    list [expr {[relative $ratio(bias) $parts] <= $tolerance}] \
         [expr {$current(bias_mt1) > $current(bias_mcf)}]
} -result {1 1}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

test missing-cell {the bench fails without the netlist of yt_bias} -body {
    global bench corner
    catch {run_netlists tailleak_missing $bench $corner {yt_buf_x1 yt_maj3_x1}} message
    string match "helpers: ngspice failed on tailleak_missing at $corner*" $message
} -result 1

test reader-missing {a figure that is not printed fails} -body {
    catch {figure "tail_ratio_maj3 = 1.8\n" tail_ratio_buf} message
    set message
} -result {tailleak_sim: 'tail_ratio_buf' is printed 0 times, not once}

test reader-garbled {a figure that is no number fails} -body {
    catch {figure "tail_ratio_buf = nan\n" tail_ratio_buf} message
    set message
} -result {post: tail_ratio_buf is not a number: 'nan'}

test reader-repeated {a named figure printed twice fails} -body {
    catch {figure "tail_ratio_buf = 1.8\ntail_ratio_buf = 1.7\n" tail_ratio_buf} message
    set message
} -result {tailleak_sim: 'tail_ratio_buf' is printed 2 times, not once}

cleanupTests
