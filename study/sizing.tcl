# ============================================================================
# sizing.tcl  Sizing study of pair, tail and load at four corners
# ============================================================================
#
# Run from the project root as
#   tclsh study/sizing.tcl measure CANDIDATE CORNER     one candidate at one corner
#   tclsh study/sizing.tcl area CANDIDATE               its area and output junctions
#   tclsh study/sizing.tcl table                        the table of every result
#   tclsh study/sizing.tcl decompose CANDIDATE CORNER   mismatch by device group
#   tclsh study/sizing.tcl decomposition CANDIDATE ...  the table of decompositions
# `make sizing` runs every candidate of study/candidates.txt at every corner in
# parallel and writes build/sizing/table.md, and `make decomposition` writes
# build/sizing/decomposition.md. The candidate named drawn takes its sizes
# from gen/params.tcl and its netlists from `make netlists`.

namespace eval yt::sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Corner, process, tail current, temperature
    variable corners {
        tt_10n   tt  1e-08  25
        tt_100p  tt  1e-10  25
        ss_10n   ss  1e-08  25
        ss_100p  ss  1e-10  25
    }
    variable sizes {
        tail_w tail_l maj3_tail_w pair_w pair_l level1_w level1_l level2_w
        level2_l level3_w level3_l load_w load_l maj3_load_l
    }

    # Fingers in series of each maj3 level, which study/cells.sp draws for
    # one to three
    variable series     {level1_series level2_series level3_series}
    variable series_max 3

    # Deck parameter and cell of each output junction, in farads
    variable junctions {
        junction_buf   yt_buf_x1
        junction_maj3  yt_maj3_x1
    }
    variable vdd          0.40
    variable swing        0.150          ;# replica target, VDD less the output's 0
    variable cells        {yt_buf_x1 yt_maj3_x1}
    variable outputs      {Y Y_N}        ;# nets of the load islands
    variable samples      30             ;# mismatch samples at each corner
    variable seed         1
    variable least_margin 0              ;# mV, rows swing_margin and swing_margin_mismatch
    variable tail_limit   10             ;# percent, row bias_tail_error
    variable headroom     0.040          ;# V, row bias_vbp_headroom
    variable spread_limit 20             ;# mV from 150 mV, row swing_spread
    variable level_zero   0.130          ;# V under VDD, the highest output 0 of the levels
    variable level_one    0.015          ;# V under VDD, the lowest output 1 of the levels
    variable settle_runs  8              ;# vectors runs at most for the driven levels
    variable settled      0.0002         ;# V, levels that move less have settled
    variable held_limit   0.040          ;# V, IREF node from VREF in the decomposition
    variable tail_corner  ss_10n         ;# corner of the tail's V_DS limit
    variable tail_vds_ut  4              ;# least tail V_DS there, in U_T
    variable boltzmann    1.380649e-23
    variable charge       1.602176634e-19

    # Mismatch groups, each switched by the deck parameter mm_GROUP, and the
    # gate nets that place a logic cell's device in its group; every device
    # of yt_bias is in the group bias
    variable groups {tail pair level1 level2 level3 load bias}
    variable placement {
        yt_buf_x1   {VBN tail  A pair  A_N pair  VBP load}
        yt_maj3_x1  {VBN tail  A level1  A_N level1  B level2  B_N level2  C level3
                     C_N level3  VBP load}
    }

    # Runs of the decomposition: one group at a time, then every device
    variable parts {tail pair level1 level2 level3 load bias whole}
}

# ============================================================================
# Candidates
# ============================================================================

# A finite decimal number, as the bench scripts read one.
source [file join $yt::sizing::root benches post.tcl]
namespace eval yt::sizing {
    namespace import ::yt::post::is_number
}

# One candidate a line: its name, the fourteen sizes in micrometres and the
# three levels' counts of fingers in series.
proc yt::sizing::read_candidates {path} {
    variable sizes
    variable series
    if {![file readable $path]} {
        error "sizing: cannot read candidates '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set expected [expr {[llength $sizes] + [llength $series] + 1}]
        if {[llength $fields] != $expected} {
            error "sizing: line $number of '$path' has [llength $fields] fields,\
                   not $expected"
        }
        set name [lindex $fields 0]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "sizing: line $number of '$path' names candidate '$name'"
        }
        if {[dict exists $result $name]} {
            error "sizing: line $number of '$path' repeats candidate '$name'"
        }
        set candidate [dict create]
        foreach size $sizes value [lrange $fields 1 [llength $sizes]] {
            if {![is_number $value] || $value <= 0} {
                error "sizing: line $number of '$path': $size '$value' is not a size"
            }
            dict set candidate $size $value
        }
        foreach count $series value [lrange $fields [expr {[llength $sizes] + 1}] end] {
            dict set candidate $count [series_count $value "line $number of '$path': $count"]
        }
        dict set result $name $candidate
    }
    if {[dict size $result] == 0} {
        error "sizing: '$path' holds no candidate"
    }
    return $result
}

# A count of fingers in series that study/cells.sp draws: a whole number
# from one to series_max.
proc yt::sizing::series_count {value what} {
    variable series_max
    if {![regexp {^[1-9][0-9]*$} $value] || $value > $series_max} {
        error "sizing: $what '$value' is no count of 1 to $series_max fingers"
    }
    return $value
}

# Sizes of the drawn cells, from the generator's parameter file.
proc yt::sizing::drawn_sizes {} {
    variable root
    variable sizes
    variable series
    uplevel #0 [list source [file join $root gen template.tcl]]
    uplevel #0 [list source [file join $root gen check.tcl]]
    set values [::yt::params::read_file [file join $root gen params.tcl]]
    set candidate [dict create]
    foreach size $sizes {
        dict set candidate $size [dict get $values $size]
    }
    foreach count $series {
        dict set candidate $count [series_count [dict get $values $count] "gen/params.tcl: $count"]
    }
    return $candidate
}

# The candidates file: study/candidates.txt, or YT_CANDIDATES where given.
proc yt::sizing::candidates_path {} {
    variable root
    global env
    if {[info exists env(YT_CANDIDATES)] && $env(YT_CANDIDATES) ne ""} {
        return $env(YT_CANDIDATES)
    }
    return [file join $root study candidates.txt]
}

proc yt::sizing::candidate {name} {
    if {$name eq "drawn"} {
        return [drawn_sizes]
    }
    set path [candidates_path]
    set all [read_candidates $path]
    if {![dict exists $all $name]} {
        error "sizing: no candidate '$name' in '$path'"
    }
    return [dict get $all $name]
}

proc yt::sizing::corner {name} {
    variable corners
    foreach {corner process iss temp} $corners {
        if {$corner eq $name} {
            return [dict create name $corner process $process iss $iss temp $temp]
        }
    }
    error "sizing: unknown corner '$name'"
}

proc yt::sizing::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# ============================================================================
# Decks
# ============================================================================

# Input vectors of yt_maj3_x1 as A B C, and which output is low for each.
proc yt::sizing::vectors {} {
    set result [list]
    for {set code 0} {$code < 8} {incr code} {
        set a [expr {($code >> 2) & 1}]
        set b [expr {($code >> 1) & 1}]
        set c [expr {$code & 1}]
        lappend result [list $a $b $c [expr {$a + $b + $c >= 2}]]
    }
    return $result
}

# Source node of the top device that is on for a vector: C over M where A
# and B differ, else the B device over NA or NAN.
proc yt::sizing::top_source {a b} {
    if {$a != $b} {
        return m
    }
    # A plain if, since expr reads the string nan as a number
    if {$a} {
        return na
    }
    return nan
}

proc yt::sizing::level {value} {
    return [expr {$value ? "hi" : "lo"}]
}

# Parameters of a deck: ISS, VDD, the candidate's sizes in micrometres, the
# switch mm_GROUP of each mismatch group, 1 for the groups that mismatch
# names and 0 for the others, where all names every group, and, for the
# schematic cells, the junction of each output island in farads. The project
# netlists carry their junctions already, so a candidate on them that brings
# junctions of its own stops the study.
proc yt::sizing::parameters {candidate corner netlist {mismatch all}} {
    variable vdd
    variable sizes
    variable junctions
    variable groups
    variable series
    set params [list "iss=[dict get $corner iss]" "vdd=$vdd"]
    foreach size $sizes {
        lappend params "$size=[dict get $candidate $size]u"
    }
    foreach count $series {
        lappend params "$count=[dict get $candidate $count]"
    }
    if {$mismatch eq "all"} {
        set mismatch $groups
    }
    foreach group $mismatch {
        if {$group ni $groups} {
            error "sizing: no mismatch group '$group'"
        }
    }
    foreach group $groups {
        lappend params "mm_$group=[expr {$group in $mismatch}]"
    }
    foreach {parameter cell} $junctions {
        set given [dict exists $candidate $parameter]
        if {$netlist ne "schematic"} {
            if {$given} {
                error "sizing: the project netlists carry the junctions, so a deck on them\
                       takes no $parameter"
            }
            continue
        }
        if {!$given} {
            error "sizing: the schematic deck lacks $parameter, the output junction of $cell"
        }
        set farads [dict get $candidate $parameter]
        if {![is_number $farads] || $farads <= 0} {
            error "sizing: $parameter of '$farads' is no capacitance"
        }
        lappend params "$parameter=$farads"
    }
    return $params
}

# Lines common to every deck: models, cells, sizes and supplies.
proc yt::sizing::header {title candidate corner netlist library {options ""} {mismatch all}} {
    variable cells
    set lines [list "* $title" ".lib cornerMOSlv.lib $library"]
    if {$netlist eq "schematic"} {
        lappend lines ".include cells.sp"
    } else {
        foreach cell $cells {
            lappend lines ".include $cell.spice"
        }
    }
    lappend lines ".param [join [parameters $candidate $corner $netlist $mismatch] { }]"
    lappend lines [string trim ".options gmin=1e-15 reltol=1e-6 $options"]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "" "VDD vdd 0 {vdd}" "VHI hi 0 {vdd}" "VLO lo 0 {vdd-0.15}"
    return $lines
}

# The bias deck: a buffer replica and a maj3 replica (a load over the devices
# held on, with an ideal sink of ISS) give VBP and their common-source
# voltages; a reference tail held at each of those voltages gives VBN, as a
# regulated mirror does; a lone pair device and a lone finger of each level
# give the slope factors in weak inversion, at a tenth of ISS, and the mark
# takes the greatest, as the swing bench does.
proc yt::sizing::bias_deck {candidate corner netlist} {
    variable vdd
    variable swing
    set iss [dict get $corner iss]
    set target [expr {$vdd - $swing}]
    set lines [header "yt sizing study, bias, [dict get $corner name]" \
                   $candidate $corner $netlist mos_[dict get $corner process]]

    # Replicas
    lappend lines "" \
        "XRL rout vbp vdd rout sg13_lv_pmos w={load_w} l={load_l}" \
        "XRP rout vdd rcs 0 sg13_lv_nmos w={pair_w} l={pair_l}" \
        "IRS rcs 0 {iss}" \
        "XQL qout vbp vdd qout sg13_lv_pmos w={load_w} l={maj3_load_l}" \
        {*}[level_chain XQC qout q2 level3 $candidate] \
        {*}[level_chain XQB q2 q1 level2 $candidate] \
        {*}[level_chain XQA q1 qcs level1 $candidate] \
        "IQS qcs 0 {iss}" \
        "VBP vbp 0 0.2"

    # Reference tails and the slope device
    lappend lines "" \
        "XRT rd vbn 0 0 sg13_lv_nmos w={tail_w} l={tail_l}" \
        "VRD rd 0 0.1" "VBN vbn 0 0.2" \
        "XQT qd vbnq 0 0 sg13_lv_nmos w={maj3_tail_w} l={tail_l}" \
        "VQD qd 0 0.1" "VBNQ vbnq 0 0.2" \
        "XNS nd ng 0 0 sg13_lv_nmos w={pair_w} l={pair_l}" \
        "VND nd 0 0.2" "VNG ng 0 0.2" \
        "XNS1 nd1 ng 0 0 sg13_lv_nmos w={level1_w} l={level1_l}" "VND1 nd1 0 0.2" \
        "XNS2 nd2 ng 0 0 sg13_lv_nmos w={level2_w} l={level2_l}" "VND2 nd2 0 0.2" \
        "XNS3 nd3 ng 0 0 sg13_lv_nmos w={level3_w} l={level3_l}" "VND3 nd3 0 0.2"

    # Each sweep's result is used before the next sweep starts a new plot
    lappend lines "" ".control" "set noaskquit" \
        "dc VBP -0.3 0.6 0.001" \
        "meas dc vbp_solved when v(rout)=$target" \
        "meas dc rcs_solved find v(rcs) when v(rout)=$target" \
        "meas dc qcs_solved find v(qcs) when v(rout)=$target" \
        "alter VRD dc = \$&rcs_solved" \
        "alter VQD dc = \$&qcs_solved" \
        "dc VBN 0 $vdd 0.0005" \
        "let reference = -i(VRD)" \
        "meas dc vbn_solved when reference=$iss" \
        "dc VBNQ 0 $vdd 0.0005" \
        "let reference = -i(VQD)" \
        "meas dc vbnq_solved when reference=$iss" \
        "dc VNG -0.3 0.5 0.0005" \
        "let drain = -i(VND)" \
        "let slope = deriv(ln(drain))" \
        "meas dc slope_weak find slope when drain=[expr {$iss / 10.0}]" \
        "let drain = -i(VND1)" \
        "let slope = deriv(ln(drain))" \
        "meas dc slope_weak1 find slope when drain=[expr {$iss / 10.0}]" \
        "let drain = -i(VND2)" \
        "let slope = deriv(ln(drain))" \
        "meas dc slope_weak2 find slope when drain=[expr {$iss / 10.0}]" \
        "let drain = -i(VND3)" \
        "let slope = deriv(ln(drain))" \
        "meas dc slope_weak3 find slope when drain=[expr {$iss / 10.0}]" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# One level device of the maj3 replica, held on, as the candidate's count of
# fingers in series from drain to source.
proc yt::sizing::level_chain {name drain source level candidate} {
    set count [dict get $candidate ${level}_series]
    set lines [list]
    set from $drain
    for {set finger 1} {$finger <= $count} {incr finger} {
        set to [expr {$finger == $count ? $source : "${name}_$finger"}]
        lappend lines "${name}$finger $from vdd $to 0 sg13_lv_nmos w={${level}_w} l={${level}_l}"
        set from $to
    }
    return $lines
}

# Cell instances of the vectors deck, as name, input nets, output nets in the
# sense the vector asks for (high, low), the source net of the top device
# that is on, and the cell: both states of yt_buf_x1 and all eight vectors of
# yt_maj3_x1, under the buffer replica's VBN and, where that replica reaches
# one, under the maj3 replica's.
proc yt::sizing::instances {bias} {
    set result [list]
    foreach {suffix bias_net} [bias_nets $bias] {
        foreach {name a} {b0 1 b1 0} {
            set name $name$suffix
            set outputs [list y$name yn$name]
            if {!$a} {
                set outputs [lreverse $outputs]
            }
            lappend result [list $name [list [level $a] [level [expr {!$a}]]] \
                                {*}$outputs cs yt_buf_x1 $bias_net]
        }
        set index 0
        foreach vector [vectors] {
            lassign $vector a b c high
            set name m$index$suffix
            set outputs [list y$name yn$name]
            if {!$high} {
                set outputs [lreverse $outputs]
            }
            set inputs [list]
            foreach value [list $a $b $c] {
                lappend inputs [level $value] [level [expr {!$value}]]
            }
            lappend result [list $name $inputs {*}$outputs [top_source $a $b] \
                                yt_maj3_x1 $bias_net]
            incr index
        }
    }
    return $result
}

# A deck's header with VBN and VBP held at the solved bias.
proc yt::sizing::biased_header {title candidate corner netlist bias} {
    set lines [header "yt sizing study, $title, [dict get $corner name]" \
                   $candidate $corner $netlist mos_[dict get $corner process]]
    lappend lines "VBP vbp 0 [dict get $bias vbp_solved]" \
                  "VBN vbn 0 [dict get $bias vbn_solved]"
    if {[dict get $bias vbnq_solved] ne "none"} {
        lappend lines "VBNQ vbnq 0 [dict get $bias vbnq_solved]"
    }
    return $lines
}

# The vectors deck: every instance on a supply of its own, so that its supply
# current is its tail current.
proc yt::sizing::vectors_deck {candidate corner netlist bias {one ""} {zero ""}} {
    set lines [biased_header vectors $candidate $corner $netlist $bias]
    if {$one ne ""} {
        lset lines [lsearch -glob $lines "VHI *"] "VHI hi 0 $one"
        lset lines [lsearch -glob $lines "VLO *"] "VLO lo 0 $zero"
    }
    foreach instance [instances $bias] {
        lassign $instance name inputs high low top cell bias_net
        lappend lines "V$name s$name 0 {vdd}" \
            "X$name [join $inputs { }] y$name yn$name $bias_net vbp s$name 0 $cell"
    }

    lappend lines "" ".control" "set noaskquit" "op"
    foreach instance [instances $bias] {
        lassign $instance name inputs high low top
        lappend lines \
            "let swing_$name = v($high)-v($low)" "print swing_$name" \
            "let one_$name = v($high)" "print one_$name" \
            "let zero_$name = v($low)" "print zero_$name" \
            "let tail_$name = -i(V$name)" "print tail_$name" \
            "let tail_vds_$name = v(x$name.cs)" "print tail_vds_$name" \
            "let top_vds_$name = v($low)-v(x$name.$top)" "print top_vds_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# The delay deck: an ideal edge into a buffer that drives the measured one,
# which drives a third as its fanout of one; and the small-signal gain of
# yt_buf_x1 where its output crosses, as the gain bench takes it.
proc yt::sizing::delay_deck {candidate corner netlist bias} {
    variable vdd
    variable swing
    set iss [dict get $corner iss]
    set lines [biased_header delay $candidate $corner $netlist $bias]

    # Edges twenty time units apart, a unit being 3 fF charged by ISS to the swing
    set unit [expr {3e-15 * $swing / $iss}]
    set rise [format %.4g [expr {20 * $unit}]]
    set top  [format %.4g [expr {21 * $unit}]]
    set fall [format %.4g [expr {60 * $unit}]]
    set low  [format %.4g [expr {61 * $unit}]]
    set one  $vdd
    set zero [expr {$vdd - $swing}]
    lappend lines "" \
        "VDA da 0 pwl(0 $zero $rise $zero $top $one $fall $one $low $zero)" \
        "VDB db 0 pwl(0 $one $rise $one $top $zero $fall $zero $low $one)" \
        "XD1 da db d1 d1n vbn vbp vdd 0 yt_buf_x1" \
        "XD2 d1 d1n d2 d2n vbn vbp vdd 0 yt_buf_x1" \
        "XD3 d2 d2n d3 d3n vbn vbp vdd 0 yt_buf_x1"

    # A buffer swept through its crossing, its inputs about the middle of
    # the swing
    lappend lines \
        "VCM gain_middle 0 [expr {$vdd - $swing / 2}]" "VIN gain_in 0 0" \
        "EGA gain_a gain_middle gain_in 0 0.5" "EGB gain_b gain_middle gain_in 0 -0.5" \
        "XG gain_a gain_b gain_y gain_yn vbn vbp vdd 0 yt_buf_x1"

    # Transient, its step a fiftieth of the time unit
    set step [format %.4g [expr {$unit / 50}]]
    set stop [format %.4g [expr {100 * $unit}]]
    lappend lines "" ".control" "set noaskquit" \
        "tran $step $stop" \
        "let chain_in = v(d1)-v(d1n)" \
        "let chain_out = v(d2)-v(d2n)" \
        "meas tran delay_rise trig chain_in val=0 rise=1 targ chain_out val=0 rise=1" \
        "meas tran delay_fall trig chain_in val=0 fall=1 targ chain_out val=0 fall=1" \
        "dc VIN -0.1 0.1 0.0005" \
        "let gain_out = v(gain_y)-v(gain_yn)" \
        "let gain_slope = deriv(gain_out)" \
        "meas dc crossing_gain find gain_slope when gain_out=0" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# The mismatch deck: 30 copies of each cell under the nominal bias, every
# vector in turn; each copy draws its own mismatch from the kit's models.
proc yt::sizing::mismatch_deck {candidate corner netlist vbn vbp} {
    variable samples
    variable seed
    set lines [header "yt sizing study, mismatch, [dict get $corner name]" \
                   $candidate $corner $netlist mos_[dict get $corner process]_mismatch \
                   "seed=$seed"]
    lappend lines "VBN vbn 0 $vbn" "VBP vbp 0 $vbp" {*}[sample_sources]
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend lines \
            "XB$sample a an yb$sample ynb$sample vbn vbp vdd 0 yt_buf_x1" \
            "XM$sample a an b bn c cn ym$sample ynm$sample vbn vbp vdd 0 yt_maj3_x1"
    }
    lappend lines {*}[sample_control] ".end"
    return [join $lines "\n"]
}

# The decomposition deck of one sample: a block of a yt_bias fed by ISS from
# VDD and a VREF of VDD less 150 mV, as sign-off's fixture has it, biasing
# one yt_buf_x1 and one yt_maj3_x1 that run every vector. Only the named
# groups draw their mismatch, and the bias group is every device of yt_bias.
# Sample k takes seed k + 1, and the solution starts from the VBN and VBP
# that the measure's bias deck gives.
#
# Where Newton, gmin and source stepping fail, ngspice falls back on a
# transient op, which it runs for 10 us unless told otherwise. At 100 pA
# that is far short of the bias loops' settling: in trial runs it left VBN
# at 45 mV in a deck of 30 blocks, where one block solves at 22 mV, and the
# IREF node of one block 55 to 100 mV under VREF. The deck runs it for
# 100 ms in steps of 10 us, which left the IREF node of those blocks within
# 0.04 mV of the solution that a sweep reached without it. Each sample is a
# run of its own, which converges more often than a deck of 30 blocks.
#
# The vectors are the steps of a DC sweep of VSEL from 0 to 8, each step
# starting from the solution of the one before; in the deck of 30 blocks,
# eight operating points from scratch took four times as long for the same
# swings to the printed digits. The first step repeats the first vector and
# is left out, so that Newton refines a transient op's state before a step
# is read. Forward, step s takes the vector of code s - 1, and in reverse
# code 8 - s.
proc yt::sizing::decomposition_deck {candidate corner netlist mismatch sample bias
                                     {direction forward}} {
    variable seed
    set lines [header "yt sizing study, decomposition, mismatch on [join $mismatch { }],\
                       [dict get $corner name], sample $sample, $direction" \
                   $candidate $corner $netlist mos_[dict get $corner process]_mismatch \
                   "seed=[expr {$seed + $sample}]" $mismatch]
    lappend lines ".nodeset v(vbn)=[dict get $bias vbn_v] v(vbp)=[dict get $bias vbp_v]"

    # Inputs from the bits of the code, A the highest
    switch -- $direction {
        forward {set code "max(v(sel)-1,0)"}
        reverse {set code "min(8-v(sel),7)"}
        default {error "sizing: no sweep direction '$direction'"}
    }
    set bits [list \
        "floor($code/4+0.1)" \
        "(floor($code/2+0.1)-2*floor($code/4+0.1))" \
        "(floor($code+0.1)-2*floor($code/2+0.1))"]
    lappend lines ".include yt_bias.spice" "VREF vref 0 {vdd-0.15}" "VSEL sel 0 0"
    foreach {true false} {a an b bn c cn} bit $bits {
        lappend lines "B[string toupper $true] $true 0 V = {vdd} - 0.15 * (1 - $bit)" \
                      "B[string toupper $false] $false 0 V = {vdd} - 0.15 * $bit"
    }

    # Block
    lappend lines \
        "IREF vdd iref {iss}" \
        "XR iref vref vbn vbp vdd 0 yt_bias" \
        "XB a an yb ynb vbn vbp vdd 0 yt_buf_x1" \
        "XM a an b bn c cn ym ynm vbn vbp vdd 0 yt_maj3_x1"

    # Swings in the sense each vector asks for, named as in the mismatch
    # deck, and the distance of the IREF node from VREF
    lappend lines "" ".control" "set noaskquit" "optran 1 1 1 10u 100m 0" "dc VSEL 0 8 1" \
        "let maj3 = v(ym)-v(ynm)" "let buffer = v(yb)-v(ynb)" "let held = v(iref)-v(vref)"
    set index 0
    foreach vector [vectors] {
        lassign $vector a b c high
        set step [expr {$direction eq "forward" ? $index + 1 : 8 - $index}]
        set sign [expr {$high ? "" : "-"}]
        lappend lines "let m${index}_$sample = ${sign}maj3\[$step\]" "print m${index}_$sample" \
                      "let iref${index}_$sample = held\[$step\]" "print iref${index}_$sample"
        if {$index == 0 || $index == 7} {
            set sign [expr {$a ? "" : "-"}]
            lappend lines "let b${index}_$sample = ${sign}buffer\[$step\]" \
                          "print b${index}_$sample"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]
}

# Input sources of the sampled cells, one pair an input of yt_maj3_x1; the
# buffer takes A.
proc yt::sizing::sample_sources {} {
    return {
        "VA a 0 {vdd}" "VAN an 0 {vdd-0.15}"
        "VB b 0 {vdd}" "VBB bn 0 {vdd-0.15}"
        "VC c 0 {vdd}" "VCN cn 0 {vdd-0.15}"
    }
}

# Control lines of the sampled cells: every vector in turn, and the swing
# of each maj3 copy in the sense the vector asks for, and of each buffer
# copy at the vectors 0 and 7, where A is 0 and 1.
proc yt::sizing::sample_control {} {
    variable samples
    variable vdd
    variable swing
    set lines [list "" ".control" "set noaskquit"]
    set index 0
    foreach vector [vectors] {
        lassign $vector a b c high
        foreach {true false value} [list VA VAN $a VB VBB $b VC VCN $c] {
            lappend lines "alter $true dc = [expr {$value ? $vdd : $vdd - $swing}]" \
                          "alter $false dc = [expr {$value ? $vdd - $swing : $vdd}]"
        }
        lappend lines "op"
        for {set sample 0} {$sample < $samples} {incr sample} {
            set sense [expr {$high ? "v(ym$sample)-v(ynm$sample)" : "v(ynm$sample)-v(ym$sample)"}]
            lappend lines "let m${index}_$sample = $sense" "print m${index}_$sample"
            if {$index == 0 || $index == 7} {
                set sense [expr {$a ? "v(yb$sample)-v(ynb$sample)" : "v(ynb$sample)-v(yb$sample)"}]
                lappend lines "let b${index}_$sample = $sense" "print b${index}_$sample"
            }
        }
        incr index
    }
    lappend lines ".endc"
    return $lines
}

# ============================================================================
# Runs and figures
# ============================================================================

# Runs one deck in its folder with one thread; returns what ngspice printed.
proc yt::sizing::run_deck {folder name text} {
    global env
    set env(PDK) ihp-sg13g2
    set source [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open $source r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $init
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "sizing: ngspice failed on $folder/$name.sp: [lindex [split $output \n] end]"
    }

    # ngspice goes on past a line it ignores or an error it reports, so such a
    # line fails the run; a failed measure is left to the figures it feeds.
    foreach line [split $output "\n"] {
        if {[regexp -nocase {error|ignored|not a valid|unknown|interrupted} $line]
                && ![regexp {^Error: measure\s} $line]} {
            error "sizing: ngspice on $folder/$name.sp: [string trim $line]"
        }
    }
    return $output
}

# Every "name = number" line of an ngspice output; each name asked for must
# be there with a number. A name of the unreachable list whose measure
# ngspice reports as failed (a bias that the sweep cannot reach) is none.
proc yt::sizing::figures {output names {unreachable {}}} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        } elseif {[regexp {^\s*meas \S+ ([A-Za-z_][A-Za-z0-9_]*) .* failed!$} $line -> name]} {
            set name [string tolower $name]
            if {$name in $unreachable} {
                dict set found $name none
            }
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "sizing: figure $name is missing from the ngspice output"
        }
        if {[dict get $found $name] eq "none"} {
            dict set result $name none
            continue
        }
        set value [dict get $found $name]
        if {![is_number $value]} {
            error "sizing: figure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc yt::sizing::least {values} {
    if {[llength $values] == 0} {
        error "sizing: least of no values"
    }
    return [::tcl::mathfunc::min {*}$values]
}

proc yt::sizing::greatest {values} {
    if {[llength $values] == 0} {
        error "sizing: greatest of no values"
    }
    return [::tcl::mathfunc::max {*}$values]
}

# Largest distance of a tail current from ISS, in percent.
proc yt::sizing::spread_pct {currents iss} {
    set distances [list]
    foreach current $currents {
        lappend distances [expr {abs($current / $iss - 1.0) * 100.0}]
    }
    return [greatest $distances]
}

# Mean and sample standard deviation of the per-sample values.
proc yt::sizing::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sizing: mean and sigma need two samples or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Mean less three sigma of the per-sample margins.
proc yt::sizing::mean_less_3sigma {values} {
    lassign [mean_sigma $values] mean sigma
    return [expr {$mean - 3.0 * $sigma}]
}

proc yt::sizing::root_sum_squares {values} {
    if {[llength $values] == 0} {
        error "sizing: root sum of squares of no values"
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + $value ** 2}]
    }
    return [expr {sqrt($squares)}]
}

# ============================================================================
# Measurement of one candidate at one corner
# ============================================================================

proc yt::sizing::bias_names {} {
    return {vbp_solved rcs_solved qcs_solved vbn_solved vbnq_solved slope_weak slope_weak1
            slope_weak2 slope_weak3}
}

# Cell sets of the vectors deck: under the buffer replica's VBN, and under
# the maj3 replica's where that replica reaches one.
proc yt::sizing::bias_nets {bias} {
    if {[dict get $bias vbnq_solved] eq "none"} {
        return {r vbn}
    }
    return {r vbn q vbnq}
}

proc yt::sizing::vector_names {bias} {
    set names [list]
    foreach instance [instances $bias] {
        set name [lindex $instance 0]
        foreach figure {swing one zero tail tail_vds top_vds} {
            lappend names ${figure}_$name
        }
    }
    return $names
}

# Figures of one nominal run, reduced to the study's columns (mV, %, ns).
proc yt::sizing::reduce {raw corner} {
    set iss [dict get $corner iss]
    set ut [thermal_voltage [dict get $corner temp]]
    # The greatest slope factor of the pair and the level fingers
    set slopes [list]
    foreach name {slope_weak slope_weak1 slope_weak2 slope_weak3} {
        if {[dict get $raw $name] <= 0} {
            error "sizing: the slope $name of [dict get $raw $name] gives no slope factor"
        }
        lappend slopes [dict get $raw $name]
    }
    set n [expr {1.0 / ($ut * [least $slopes])}]
    set mark [expr {4.0 * $n * $ut}]

    set result [dict create]
    dict set result vbn_v   [dict get $raw vbn_solved]
    dict set result vbnq_v  [dict get $raw vbnq_solved]
    dict set result vbp_v   [dict get $raw vbp_solved]
    dict set result n_n     $n
    dict set result mark_mv [expr {$mark * 1000}]
    foreach {cell names} {buf {b0 b1} maj3 {m0 m1 m2 m3 m4 m5 m6 m7}} {
        foreach figure {swing tail_vds top_vds} {
            set values [list]
            foreach name $names {
                lappend values [dict get $raw ${figure}_${name}r]
            }
            dict set result ${cell}_${figure}_mv [expr {[least $values] * 1000}]
        }
    }
    dict set result margin_mv [expr {min([dict get $result buf_swing_mv], \
                                         [dict get $result maj3_swing_mv]) \
                                     - [dict get $result mark_mv]}]

    # Driven by the row's own cells
    variable swing
    set swings [list]
    set ones [list]
    set zeros [list]
    foreach {cell names} {buf {b0 b1} maj3 {m0 m1 m2 m3 m4 m5 m6 m7}} {
        set values [list]
        foreach name $names {
            lappend values [dict get $raw driven_swing_${name}r]
            lappend ones [dict get $raw driven_one_${name}r]
            lappend zeros [dict get $raw driven_zero_${name}r]
        }
        dict set result driven_${cell}_swing_mv [expr {[least $values] * 1000}]
        lappend swings {*}$values
    }
    dict set result driven_margin_mv [expr {[least $swings] * 1000 - [dict get $result mark_mv]}]
    dict set result spread_mv [expr {1000 * [greatest [list \
        [expr {$swing - [least $swings]}] [expr {[greatest $swings] - $swing}]]]}]
    dict set result one_v [least $ones]
    dict set result zero_v [greatest $zeros]
    dict set result driven_runs [dict get $raw driven_runs]
    dict set result driven_settled [dict get $raw driven_settled]
    foreach {suffix column} {r spread_pct q spread_maj3_pct} {
        if {![dict exists $raw tail_b0$suffix]} {
            dict set result $column none
            continue
        }
        set currents [list]
        foreach name {b0 b1 m0 m1 m2 m3 m4 m5 m6 m7} {
            lappend currents [dict get $raw tail_$name$suffix]
        }
        dict set result $column [spread_pct $currents $iss]
    }
    dict set result delay_ns [expr {[greatest [list [dict get $raw delay_rise] \
                                                    [dict get $raw delay_fall]]] * 1e9}]
    dict set result crossing_gain [dict get $raw crossing_gain]
    return $result
}

# The least swing of the buffer and of the maj3 copy of each sample of a
# mismatch or decomposition run, in mV, a pair a sample.
proc yt::sizing::sample_swings {output} {
    variable samples
    set names [list]
    for {set sample 0} {$sample < $samples} {incr sample} {
        for {set index 0} {$index < 8} {incr index} {
            lappend names m${index}_$sample
        }
        lappend names b0_$sample b7_$sample
    }
    set raw [figures $output $names]
    set result [list]
    for {set sample 0} {$sample < $samples} {incr sample} {
        set pair [list]
        foreach cell {{b0 b7} {m0 m1 m2 m3 m4 m5 m6 m7}} {
            set swings [lmap name $cell {dict get $raw ${name}_$sample}]
            lappend pair [expr {[least $swings] * 1000}]
        }
        lappend result $pair
    }
    return $result
}

# Per-sample least margin of the mismatch run, then mean less three sigma.
proc yt::sizing::reduce_mismatch {output mark_mv} {
    set margins [lmap pair [sample_swings $output] {
        expr {[least $pair] - $mark_mv}
    }]
    return [mean_less_3sigma $margins]
}

# Figures of one decomposition run, in mV: the sigma of each cell's least
# swing over the samples, and the mean, sigma and mean less three sigma of
# each sample's least margin.
proc yt::sizing::reduce_part {output mark_mv} {
    set buffers [list]
    set maj3s [list]
    set margins [list]
    foreach pair [sample_swings $output] {
        lassign $pair buffer maj3
        lappend buffers $buffer
        lappend maj3s $maj3
        lappend margins [expr {[least $pair] - $mark_mv}]
    }
    lassign [mean_sigma $margins] mean sigma
    return [dict create \
                buf_sigma_mv    [lindex [mean_sigma $buffers] 1] \
                maj3_sigma_mv   [lindex [mean_sigma $maj3s] 1] \
                margin_mean_mv  $mean \
                margin_sigma_mv $sigma \
                margin_3sigma_mv [expr {$mean - 3.0 * $sigma}]]
}

# Inputs driven by the row's own cells: each run drives every input with the
# lowest 1 and the highest 0 that any output of the run before gave, until
# the levels settle or the count of runs is spent; an infinitely long chain
# of the worst gates comes to these levels. Returns the driven swings and
# levels, prefixed driven_, and the number of runs.
proc yt::sizing::driven {folder candidate corner netlist bias raw} {
    variable settle_runs
    variable settled
    set names [list]
    foreach instance [instances $bias] {
        if {[string index [lindex $instance 0] end] eq "r"} {
            lappend names [lindex $instance 0]
        }
    }
    set levels [output_levels $raw $names]
    for {set run 1} {$run <= $settle_runs} {incr run} {
        lassign $levels one zero
        set output [run_deck $folder driven$run \
                        [vectors_deck $candidate $corner $netlist $bias $one $zero]]
        set figures [figures $output [vector_names $bias]]
        set levels [output_levels $figures $names]
        if {abs([lindex $levels 0] - $one) < $settled
                && abs([lindex $levels 1] - $zero) < $settled} {
            break
        }
    }
    set result [dict create driven_runs [expr {min($run, $settle_runs)}] \
                    driven_settled [expr {$run <= $settle_runs}]]
    foreach name $names {
        foreach figure {swing one zero} {
            dict set result driven_${figure}_$name [dict get $figures ${figure}_$name]
        }
    }
    return $result
}

# The lowest output 1 and the highest output 0 over the named instances.
proc yt::sizing::output_levels {figures names} {
    set ones [list]
    set zeros [list]
    foreach name $names {
        lappend ones [dict get $figures one_$name]
        lappend zeros [dict get $figures zero_$name]
    }
    return [list [least $ones] [greatest $zeros]]
}

proc yt::sizing::measure {name corner_name} {
    variable root
    variable cells
    variable junctions
    set candidate [candidate $name]
    set corner [corner $corner_name]
    set folder [file join $root build sizing $name $corner_name]
    file delete -force $folder
    file mkdir $folder

    # Netlists: the schematic at the candidate's sizes with the junctions of
    # its drawn output islands, or the project netlists of the drawn cells,
    # which carry their island junctions
    if {$name eq "drawn"} {
        set netlist extracted
        foreach cell $cells {
            set path [file join $root build netlist $cell.spice]
            if {![file exists $path]} {
                error "sizing: $path is missing; run make netlists first"
            }
            file copy -force $path $folder
        }
    } else {
        set netlist schematic

        # A candidate that the template cannot hold has no islands, and no run
        if {[string match "does not fit*" [read_area $name]]} {
            write_figures $folder [dict create fits 0]
            return [dict create fits 0]
        }
        set record [read_junctions [file join $root build sizing $name junctions.txt]]
        foreach {parameter cell} $junctions {
            dict set candidate $parameter [dict get $record $cell]
        }
        file copy -force [file join $root study cells.sp] $folder
    }

    set output [run_deck $folder bias [bias_deck $candidate $corner $netlist]]
    set bias [figures $output [bias_names] {vbn_solved vbnq_solved}]
    if {[dict get $bias vbn_solved] eq "none"} {
        write_figures $folder [dict create vbn_v none]
        return [dict create vbn_v none]
    }
    set output [run_deck $folder vectors [vectors_deck $candidate $corner $netlist $bias]]
    set raw [dict merge $bias [figures $output [vector_names $bias]]]
    set raw [dict merge $raw [driven $folder $candidate $corner $netlist $bias $raw]]
    set output [run_deck $folder delay [delay_deck $candidate $corner $netlist $bias]]
    set raw [dict merge $raw [figures $output {delay_rise delay_fall crossing_gain}]]
    set result [reduce $raw $corner]

    # Mismatch at every corner, where sign-off judges its tt corners only
    set output [run_deck $folder mismatch [mismatch_deck $candidate $corner $netlist \
                   [dict get $result vbn_v] [dict get $result vbp_v]]]
    dict set result mismatch_margin_mv [reduce_mismatch $output [dict get $result mark_mv]]

    write_figures $folder $result
    return $result
}

proc yt::sizing::write_figures {folder result {name figures.txt}} {
    set channel [open [file join $folder $name] w]
    dict for {figure value} $result {
        if {[string is double -strict $value]} {
            set value [format %.6g $value]
        }
        puts $channel [format "%-20s %s" $figure $value]
    }
    close $channel
}

# ============================================================================
# Decomposition of the swing under mismatch by device group
# ============================================================================

# The netlist of one cell with mm_ok={mm_GROUP} appended to each device, its
# group given by the gate net in a logic cell and the group bias for every
# device of yt_bias. A device that no gate net places, a line that is no
# kit MOS, a capacitor or a subcircuit bound, and a group left without a
# device stop the study.
proc yt::sizing::place_mismatch {text cell} {
    variable placement
    if {$cell eq "yt_bias"} {
        set rules {}
        set expected bias
    } elseif {[dict exists $placement $cell]} {
        set rules [dict get $placement $cell]
        set expected [lsort -unique [dict values $rules]]
    } else {
        error "sizing: no mismatch groups for cell '$cell'"
    }
    set lines [list]
    set found [dict create]
    set subcircuits 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[llength $words] == 0 || [string index $first 0] eq "*"} {
            lappend lines $line
            continue
        }
        switch -glob -- $first {
            .subckt {
                if {[lindex $words 1] ne $cell} {
                    error "sizing: the netlist of $cell holds subcircuit '[lindex $words 1]'"
                }
                incr subcircuits
            }
            .ends - c* {}
            x* {
                set device [lindex $words 0]
                if {[llength $words] < 6
                        || [string tolower [lindex $words 5]] ni {sg13_lv_nmos sg13_lv_pmos}} {
                    error "sizing: $device of $cell is no sg13_lv_nmos or sg13_lv_pmos"
                }
                if {[lsearch -nocase -glob $words mm_ok=*] >= 0} {
                    error "sizing: $device of $cell has its mm_ok already"
                }
                set gate [string toupper [lindex $words 2]]
                if {$cell eq "yt_bias"} {
                    set group bias
                } elseif {[dict exists $rules $gate]} {
                    set group [dict get $rules $gate]
                } else {
                    error "sizing: cannot place $device of $cell, whose gate is on\
                           [lindex $words 2], in a mismatch group"
                }
                dict incr found $group
                append line " mm_ok={mm_$group}"
            }
            default {
                error "sizing: cannot place line $number of $cell in a mismatch group: $line"
            }
        }
        lappend lines $line
    }
    if {$subcircuits != 1} {
        error "sizing: the netlist of $cell holds $subcircuits subcircuits of that name, not 1"
    }
    foreach group $expected {
        if {![dict exists $found $group]} {
            error "sizing: the netlist of $cell has no device of the group $group"
        }
    }
    return [join $lines "\n"]
}

# Writes the netlist of a cell with its devices placed into the folder.
proc yt::sizing::write_placed {source cell folder} {
    if {![file readable $source]} {
        error "sizing: $source is missing; run make netlists or make sizing first"
    }
    set text [place_mismatch [yt::post::read_text $source] $cell]
    set channel [open [file join $folder $cell.spice] w]
    puts $channel "* Written by study/sizing.tcl from $source, each device's mm_ok set"
    puts $channel "* to the switch of its mismatch group; do not edit."
    puts $channel $text
    close $channel
}

# The netlists of a decomposition in its folder: the project netlists of
# the drawn cells, or the schematic cells and the extraction of the
# candidate's yt_bias; returns the kind of netlist and the candidate with
# its junctions.
proc yt::sizing::decomposition_netlists {name folder} {
    variable root
    variable cells
    variable junctions
    set candidate [candidate $name]
    if {$name eq "drawn"} {
        foreach cell [concat $cells yt_bias] {
            write_placed [file join $root build netlist $cell.spice] $cell $folder
        }
        return [list extracted $candidate]
    }
    if {[string match "does not fit*" [read_area $name]]} {
        error "sizing: '$name' does not fit, so it has no decomposition"
    }
    set record [read_junctions [file join $root build sizing $name junctions.txt]]
    foreach {parameter cell} $junctions {
        dict set candidate $parameter [dict get $record $cell]
    }
    file copy -force [file join $root study cells.sp] $folder
    write_placed [file join $root build sizing $name yt_bias.spice] yt_bias $folder
    return [list schematic $candidate]
}

# One decomposition run of a candidate at a corner in a folder, a deck a
# sample: mismatch on the named part, a group or whole, from the ideal
# replica's bias and under the pass mark of the measure's figures. Returns
# its figures, the largest distance of the IREF node from VREF in mV and
# the count of samples swept in reverse.
#
# A sample whose IREF node lies beyond held_limit from VREF at any vector
# runs again with the sweep in reverse, and stops the study if it does so
# again. Before the deck ran the transient op for long enough, samples at
# ss_100p gave vectors with the IREF node 55 to 100 mV under VREF and VBN
# at 81 mV, where a step at the same vector from another start gave the
# node 6 mV over VREF and VBN at 66 mV. The regulating samples of the trial
# runs lay within 20 mV of VREF.
proc yt::sizing::decomposition_run {folder candidate corner netlist part figures} {
    variable groups
    variable samples
    set mismatch [expr {$part eq "whole" ? $groups : [list $part]}]
    set output ""
    set distances [list]
    set reversed 0
    for {set sample 0} {$sample < $samples} {incr sample} {
        set name ${part}_$sample
        set text [run_deck $folder $name [decomposition_deck $candidate $corner $netlist \
                                              $mismatch $sample $figures]]
        set held [held_distances $text $sample]
        if {[lindex $held 0] ne ""} {
            incr reversed
            set name ${part}_${sample}_reverse
            set text [run_deck $folder $name [decomposition_deck $candidate $corner $netlist \
                                                  $mismatch $sample $figures reverse]]
            set held [held_distances $text $sample]
            if {[lindex $held 0] ne ""} {
                error [format "sizing: yt_bias of %s does not regulate: its IREF node lies\
                               %.1f mV from VREF at vector %d" \
                           $folder/$name.sp {*}[lindex $held 0]]
            }
        }
        lappend distances {*}[lindex $held 1]
        append output $text "\n"
    }
    return [dict merge [reduce_part $output [dict get $figures mark_mv]] \
                [dict create iref_mv [greatest $distances] reversed $reversed]]
}

# The distance of the IREF node from VREF at each vector of one sample, in
# mV; returns the first one beyond held_limit with its vector, or "", and
# the distances.
proc yt::sizing::held_distances {output sample} {
    variable held_limit
    set names [lmap index {0 1 2 3 4 5 6 7} {string cat iref $index _ $sample}]
    set raw [figures $output $names]
    set beyond ""
    set distances [list]
    foreach name $names index {0 1 2 3 4 5 6 7} {
        set value [expr {[dict get $raw $name] * 1000}]
        if {$beyond eq "" && abs($value) > $held_limit * 1000} {
            set beyond [list $value $index]
        }
        lappend distances [expr {abs($value)}]
    }
    return [list $beyond $distances]
}

# Every part of a candidate at a corner, from the figures of its measure;
# writes parts.txt, a figure a line named PART_FIGURE.
proc yt::sizing::decompose {name corner_name} {
    variable root
    variable parts
    set corner [corner $corner_name]
    set figures [read_figures [file join $root build sizing $name $corner_name figures.txt]]
    foreach {figure what} {mark_mv "pass mark" vbn_v VBN vbp_v VBP} {
        if {![dict exists $figures $figure] || ![is_number [dict get $figures $figure]]} {
            error "sizing: '$name' has no $what at $corner_name; run make sizing"
        }
    }
    set folder [file join $root build sizing $name decomposition_$corner_name]
    file delete -force $folder
    file mkdir $folder
    lassign [decomposition_netlists $name $folder] netlist candidate

    set result [dict create]
    foreach part $parts {
        dict for {figure value} [decomposition_run $folder $candidate $corner $netlist $part \
                                     $figures] {
            dict set result ${part}_$figure $value
        }
    }
    write_figures $folder $result parts.txt
    return $result
}

# Markdown tables of the decomposition of each named candidate, a table a
# candidate: each part at each corner with the count of its samples swept in
# reverse, and the root sum of squares of the groups' sigmas beside the
# whole.
proc yt::sizing::decomposition_table {names} {
    variable root
    variable corners
    variable parts
    set sigmas {buf_sigma_mv maj3_sigma_mv margin_sigma_mv}
    set columns {buf_sigma_mv maj3_sigma_mv margin_mean_mv margin_sigma_mv margin_3sigma_mv}
    set lines [list]
    foreach name $names {
        lappend lines "The decomposition of candidate $name, in mV: sigma of each cell's least\
            swing, and mean, sigma and mean less three sigma of the least margin, with the\
            samples swept in reverse." "" \
            "| corner | mismatch on | sigma yt_buf_x1 | sigma yt_maj3_x1 | mean margin |\
            sigma margin | mean less 3 sigma | reverse sweeps |" \
            "|---|---|---|---|---|---|---|---|"
        foreach {corner process iss temp} $corners {
            set path [file join $root build sizing $name decomposition_$corner parts.txt]
            set figures [read_figures $path]
            foreach part $parts {
                foreach column [concat $columns reversed] {
                    if {![dict exists $figures ${part}_$column]
                            || ![is_number [dict get $figures ${part}_$column]]} {
                        error "sizing: '$path' gives no number for ${part}_$column;\
                               run make decomposition again"
                    }
                }
            }
            foreach part $parts {
                if {$part eq "whole"} {
                    set row "| $corner | groups, root sum of squares |"
                    foreach column $sigmas {
                        set values [lmap group [lrange $parts 0 end-1] {
                            dict get $figures ${group}_$column
                        }]
                        set rss($column) [format " %.2f |" [root_sum_squares $values]]
                    }
                    append row $rss(buf_sigma_mv) $rss(maj3_sigma_mv) " |" \
                        $rss(margin_sigma_mv) " | |"
                    lappend lines $row
                }
                set row "| $corner | [expr {$part eq "whole" ? "every device" : $part}] |"
                foreach column $columns {
                    append row [format " %.2f |" [dict get $figures ${part}_$column]]
                }
                append row [format " %d |" [dict get $figures ${part}_reversed]]
                lappend lines $row
            }
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] "\n"]
}

# ============================================================================
# Area and output junctions from the generator
# ============================================================================

# Junction model of the project netlist
source [file join $yt::sizing::root char junctions.tcl]

proc yt::sizing::rcfile {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "sizing: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# The message of the generator's first yt: line when it is one of the
# generator's own checks, else "".
proc yt::sizing::fit_message {text} {
    set line [lsearch -inline -regexp [split $text "\n"] {^yt: }]
    set message [string range $line 4 end]
    if {[regexp {^(parameter |generator: )} $message]} {
        return $message
    }
    return ""
}

# Magic writes the GDS from commands on its standard input. It answers a
# .mag it cannot load with an empty cell and still exits 0, so the .mag is
# checked first and the GDS after.
proc yt::sizing::write_gds {mag gds log} {
    if {![file exists $mag]} {
        error "sizing: the generator wrote no $mag"
    }
    set commands [join [list [list load $mag -silent] [list gds write $gds] "quit -noprompt"] "\n"]
    if {[catch {exec magic -dnull -noconsole -rcfile [rcfile] << $commands >& $log} message]} {
        error "sizing: Magic failed to write the GDS ($message), see $log"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        error "sizing: Magic wrote no GDS $gds, see $log"
    }
}

proc yt::sizing::write_record {gds record} {
    variable root
    global env
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    if {[catch {exec $python [file join $root klayout islands.py] $gds > $record 2>@ stderr} message]} {
        set printed ""
        if {[file readable $record]} {
            set printed [string trim [yt::post::read_text $record]]
        }
        error "sizing: islands.py failed on $gds ($message): $printed"
    }
}

# Width by height of each cell's LEF, in um2, drawn by the generator at the
# candidate's sizes, and for a schematic candidate the junction record of
# its output islands and the extraction of its yt_bias beside it; a drawing
# the template cannot hold gives the generator's message.
proc yt::sizing::area {name} {
    variable root
    variable cells
    global env
    set folder [file join $root build sizing $name]
    file mkdir $folder
    file delete [file join $folder area.txt] [file join $folder junctions.txt] \
        [file join $folder yt_bias.spice]
    if {$name eq "drawn"} {
        set lef [file join $root lef]
    } else {
        set candidate [candidate $name]
        set channel [open [file join $root gen params.tcl] r]
        set lines [split [read $channel] "\n"]
        close $channel
        set params [file join $folder params.tcl]
        set channel [open $params w]
        foreach line $lines {
            if {[regexp {^([a-z0-9_]+)\s} $line -> key] && [dict exists $candidate $key]} {
                set format [expr {[string match *_series $key] ? "%-14s %d" : "%-14s %.2f"}]
                set line [format $format $key [dict get $candidate $key]]
            }
            puts $channel $line
        }
        close $channel

        # Drawing into a fresh views folder, so that no earlier drawing is
        # read. yt_bias is drawn too, as the library draws it from the same
        # parameters, so a candidate whose yt_bias the template cannot hold
        # does not fit.
        set views [file join $folder views]
        file delete -force $views
        set env(YT_PARAMS) $params
        set env(YT_OUT) $views
        set env(YT_CELLS) [concat $cells yt_bias]
        set status [catch {exec magic -dnull -noconsole -rcfile [yt::sizing::rcfile] \
                               [file join $root gen yt.tcl] 2>@1} output]
        unset env(YT_PARAMS) env(YT_OUT) env(YT_CELLS)

        # Only a refusal by the generator's own checks means that the size
        # does not fit, and any other failure stops the study
        if {$status} {
            set refusal [yt::sizing::fit_message $output]
            if {$refusal eq ""} {
                error "sizing: the generator failed on candidate $name:\
                       [lindex [split [string trim $output] "\n"] end]"
            }
            set result "does not fit: $refusal"
            write_area $folder $result
            return $result
        }
        set lef [file join $views lef]
        write_junctions $folder [drawn_junctions $folder $views]
        extract_bias $folder [file join $views mag yt_bias.mag]
    }
    set result [dict create]
    foreach cell $cells {
        dict set result $cell [lef_area [file join $lef $cell.lef]]
    }
    write_area $folder $result
    return $result
}

# The candidate's yt_bias for the decomposition, as Magic extracts it from
# the generator's drawing into yt_bias.spice. The extraction is taken where
# the CDL could be, since only the generator knows which devices of yt_bias
# copy a gate device at the candidate's sizes. Nets without a label keep
# Magic's names, which ngspice reads, and the DC runs need no capacitance.
proc yt::sizing::extract_bias {folder mag} {
    if {![file exists $mag]} {
        error "sizing: the generator wrote no $mag"
    }
    set work [file join $folder extraction]
    file delete -force $work
    file mkdir $work
    set commands [join [list "crashbackups stop" "drc off" [list load $mag -silent] \
                            "select top cell" "extract do local" "extract all" \
                            "ext2spice lvs" "ext2spice hierarchy off" \
                            "ext2spice subcircuit top on" "ext2spice cthresh infinite" \
                            "ext2spice -o yt_bias.spice" "quit -noprompt"] "\n"]
    set here [pwd]
    cd $work
    set status [catch {exec magic -dnull -noconsole -rcfile [rcfile] << $commands \
                           >& extract.log} message]
    cd $here
    set netlist [file join $work yt_bias.spice]
    if {$status || ![file exists $netlist]
            || ![regexp -line {^\.subckt yt_bias\s} [yt::post::read_text $netlist]]} {
        error "sizing: Magic did not extract $mag, see [file join $work extract.log]"
    }
    file copy -force $netlist [file join $folder yt_bias.spice]
}

# The output islands of each drawn cell: its GDS written by Magic from the
# .mag, its islands read by klayout/islands.py, and their junction.
proc yt::sizing::drawn_junctions {folder views} {
    variable cells
    global env
    set kit [yt::junctions::read_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice \
                                          models diodes.lib]]
    file mkdir [file join $folder gds] [file join $folder islands]
    set result [dict create]
    foreach cell $cells {
        set gds [file join $folder gds $cell.gds]
        yt::sizing::write_gds [file join $views mag $cell.mag] $gds \
            [file join $folder gds $cell.log]
        set record [file join $folder islands $cell.txt]
        yt::sizing::write_record $gds $record
        dict set result $cell [output_junction [yt::junctions::read_record $record $cell] \
                                   $cell $kit]
    }
    return $result
}

# The junction of a cell's output islands, one island on each output and
# both of equal area and perimeter, from the kit's ddnwpsub for an output
# that swings from VDD less the swing to VDD. Returns the island's area,
# perimeter and junction in farads.
proc yt::sizing::output_junction {islands cell kit} {
    variable outputs
    variable vdd
    variable swing
    if {[llength $islands] != [llength $outputs]} {
        error "sizing: $cell has [llength $islands] NWell islands, not one on each of\
               [join $outputs { and }]"
    }
    set nets [lmap island $islands {string toupper [dict get $island net]}]
    if {[lsort $nets] ne [lsort $outputs]} {
        error "sizing: the NWell islands of $cell lie on [join $nets { and }], not on\
               [join $outputs { and }]"
    }
    lassign $islands first second
    if {[dict get $first area] != [dict get $second area]
            || [dict get $first perimeter] != [dict get $second perimeter]} {
        error [format "sizing: the output islands of %s differ: %s %.4f um2 and %.3f um,\
                       %s %.4f um2 and %.3f um" $cell \
                   [dict get $first net] [dict get $first area] [dict get $first perimeter] \
                   [dict get $second net] [dict get $second area] [dict get $second perimeter]]
    }
    set farads [yt::junctions::island_farads $kit [dict get $first area] \
                    [dict get $first perimeter] [expr {$vdd - $swing}] $vdd]
    return [dict create area [dict get $first area] perimeter [dict get $first perimeter] \
                junction [dict get $farads total]]
}

# One line a cell: its output island's area and perimeter, and the junction.
proc yt::sizing::write_junctions {folder record} {
    set channel [open [file join $folder junctions.txt] w]
    dict for {cell island} $record {
        puts $channel [format "%-11s area_um2 %.4f  perimeter_um %.3f  junction_f %.6g" $cell \
                           [dict get $island area] [dict get $island perimeter] \
                           [dict get $island junction]]
    }
    close $channel
}

# The junction of each cell's output islands in farads, by cell; a record
# that is missing, garbled or short stops the study.
proc yt::sizing::read_junctions {path} {
    variable cells
    set result [dict create]
    foreach line [record_lines $path "junction record"] {
        if {![regexp {^(\S+)\s+area_um2\s+(\S+)\s+perimeter_um\s+(\S+)\s+junction_f\s+(\S+)$} \
                  $line -> cell area perimeter farads]
                || $cell ni $cells
                || ![is_number $area] || ![is_number $perimeter] || ![is_number $farads]
                || $area <= 0 || $perimeter <= 0 || $farads <= 0} {
            error "sizing: '$path' holds a garbled line: $line"
        }
        if {[dict exists $result $cell]} {
            error "sizing: '$path' gives the junction of $cell twice"
        }
        dict set result $cell $farads
    }
    foreach cell $cells {
        if {![dict exists $result $cell]} {
            error "sizing: '$path' holds no junction of $cell"
        }
    }
    return $result
}

proc yt::sizing::lef_area {path} {
    if {![file readable $path]} {
        error "sizing: cannot read LEF '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "sizing: no SIZE line in '$path'"
    }
    return [expr {$width * $height}]
}

proc yt::sizing::write_area {folder result} {
    set channel [open [file join $folder area.txt] w]
    puts $channel $result
    close $channel
}

proc yt::sizing::read_area {name} {
    variable root
    set path [file join $root build sizing $name area.txt]
    if {![file readable $path]} {
        error "sizing: no area for '$name'; run make sizing"
    }
    set channel [open $path r]
    set area [string trim [read $channel]]
    close $channel
    return $area
}

# ============================================================================
# Table of results
# ============================================================================

# The lines of a record of the study that are not blank; a missing record
# stops the study.
proc yt::sizing::record_lines {path what} {
    if {![file readable $path]} {
        error "sizing: no $what '$path'; run make sizing"
    }
    return [lsearch -all -inline -not -regexp [split [yt::post::read_text $path] "\n"] {^\s*$}]
}

proc yt::sizing::read_figures {path} {
    set result [dict create]
    foreach line [record_lines $path result] {
        if {![regexp {^([a-z][a-z0-9_]*)\s+(\S+)$} $line -> name value]
                || !([is_number $value] || $value eq "none")} {
            error "sizing: '$path' holds a garbled line: $line"
        }
        dict set result $name $value
    }
    return $result
}

# Whether a candidate holds the specification's marks at every corner, with
# every tail of a row on the buffer replica's VBN: the swing margin with
# ideal inputs and with inputs driven by the row's cells, the swing within
# the spread of 150 mV, the output levels, the tail error, VBP clear of both
# supplies and, at ss_10n, the tail V_DS of each cell; and apart, the margin
# under mismatch at every corner. Returns the nominal and the mismatch
# verdict, each "holds" or the misses.
proc yt::sizing::verdict {results} {
    variable least_margin
    variable tail_limit
    variable headroom
    variable vdd
    variable spread_limit
    variable level_zero
    variable level_one
    variable tail_corner
    variable tail_vds_ut
    set nominal [list]
    set mismatch [list]
    set needed {
        vbp_v margin_mv driven_settled driven_margin_mv spread_mv zero_v one_v spread_pct
    }
    dict for {corner figures} $results {
        if {![string is double -strict [dict get $figures vbn_v]]} {
            lappend nominal "$corner no VBN"
            continue
        }
        foreach figure $needed {
            if {![dict exists $figures $figure]} {
                error "sizing: the result of $corner lacks $figure; run make sizing again"
            }
            if {![is_number [dict get $figures $figure]]} {
                error "sizing: the result of $corner gives $figure as\
                       '[dict get $figures $figure]', not a number"
            }
        }
        if {[dict get $figures driven_settled] ni {0 1}} {
            error "sizing: the result of $corner gives driven_settled as\
                   '[dict get $figures driven_settled]', not 0 or 1"
        }
        set margin [dict get $figures margin_mv]
        if {$margin < $least_margin} {
            lappend nominal [format "%s margin %.1f mV" $corner $margin]
        }
        if {![dict get $figures driven_settled]} {
            lappend nominal "$corner driven levels still moving"
        }
        set margin [dict get $figures driven_margin_mv]
        if {$margin < $least_margin} {
            lappend nominal [format "%s driven margin %.1f mV" $corner $margin]
        }
        set spread [dict get $figures spread_mv]
        if {$spread > $spread_limit} {
            lappend nominal [format "%s spread %.1f mV" $corner $spread]
        }
        set zero [dict get $figures zero_v]
        if {$zero > $vdd - $level_zero} {
            lappend nominal [format "%s output 0 at %.4f V" $corner $zero]
        }
        set one [dict get $figures one_v]
        if {$one < $vdd - $level_one} {
            lappend nominal [format "%s output 1 at %.4f V" $corner $one]
        }
        set vbp [dict get $figures vbp_v]
        if {$vbp < $headroom || $vbp > $vdd - $headroom} {
            lappend nominal [format "%s VBP %.3f V" $corner $vbp]
        }
        set spread [dict get $figures spread_pct]
        if {$spread > $tail_limit} {
            lappend nominal [format "%s tail %.1f %%" $corner $spread]
        }
        if {$corner eq $tail_corner} {
            set limit [expr {$tail_vds_ut * [thermal_voltage [dict get [corner $corner] temp]] \
                                 * 1000}]
            foreach {cell figure} {yt_buf_x1 buf_tail_vds_mv yt_maj3_x1 maj3_tail_vds_mv} {
                if {![dict exists $figures $figure]} {
                    error "sizing: the result of $corner lacks $figure; run make sizing again"
                }
                set vds [dict get $figures $figure]
                if {![is_number $vds]} {
                    error "sizing: the result of $corner gives $figure as '$vds', not a number"
                }
                if {$vds < $limit} {
                    lappend nominal [format "%s %s tail V_DS %.1f mV" $corner $cell $vds]
                }
            }
        }
        if {[dict exists $figures mismatch_margin_mv]} {
            set margin [dict get $figures mismatch_margin_mv]
            if {$margin < $least_margin} {
                lappend mismatch [format "%s %.1f mV" $corner $margin]
            }
        }
    }
    set result [list]
    foreach misses [list $nominal $mismatch] {
        if {[llength $misses] == 0} {
            lappend result holds
        } else {
            lappend result "misses [join $misses {, }]"
        }
    }
    return $result
}

# The figures of a candidate at each corner. A candidate that fits has
# figures at every corner and one that does not fit has none, else the
# results come from an earlier form of the candidate.
proc yt::sizing::corner_results {name fits} {
    variable root
    variable corners
    set results [dict create]
    foreach {corner process iss temp} $corners {
        set figures [read_figures [file join $root build sizing $name $corner figures.txt]]
        if {$fits && [dict exists $figures fits]} {
            error "sizing: '$name' fits, but was not measured at $corner; run make sizing again"
        }
        if {!$fits && $figures ne {fits 0}} {
            error "sizing: '$name' does not fit, but has figures at $corner; run make sizing again"
        }
        dict set results $corner $figures
    }
    return $results
}

# One summary row: each figure's worst corner, named beside it, or a row
# that says the candidate was not measured.
proc yt::sizing::summary_row {name} {
    variable root
    variable corners
    set figures [read_figures [file join $root build sizing $name tt_10n figures.txt]]
    if {[dict exists $figures fits]} {
        return "| $name | not measured |[string repeat { |} 10]"
    }
    set row "| $name |"
    foreach {column pick unit} {
        buf_swing_mv least %.1f  maj3_swing_mv least %.1f  margin_mv least %.1f
        driven_margin_mv least %.1f  spread_mv greatest %.1f  zero_v greatest %.4f
        spread_pct greatest %.1f  spread_maj3_pct greatest %.1f
        mismatch_margin_mv least %.1f
    } {
        set best ""
        foreach {corner process iss temp} $corners {
            set figures [read_figures [file join $root build sizing $name $corner figures.txt]]
            if {![dict exists $figures $column]} {
                continue
            }
            set value [dict get $figures $column]
            if {![is_number $value]} {
                set best [list none $corner]
                break
            }
            if {$best eq "" || [$pick [list $value [lindex $best 0]]] == $value} {
                set best [list $value $corner]
            }
        }
        if {$best eq "" || [lindex $best 0] eq "none"} {
            append row " none [lindex $best 1] |"
        } else {
            append row [format " $unit %s |" {*}$best]
        }
    }
    set spans [list]
    foreach {corner process iss temp} $corners {
        set figures [read_figures [file join $root build sizing $name $corner figures.txt]]
        if {[dict exists $figures vbp_v]} {
            lappend spans [dict get $figures vbp_v]
        }
    }
    append row [format " %.3f to %.3f |" [least $spans] [greatest $spans]]
    set figures [read_figures [file join $root build sizing $name tt_10n figures.txt]]
    if {[dict exists $figures delay_ns]} {
        append row [format " %.1f |" [dict get $figures delay_ns]]
    } else {
        append row " none |"
    }
    return $row
}

# Markdown tables of every candidate: sizes and area, then the figures of
# each corner. Candidates are those of the candidates file, and drawn where
# it was measured.
proc yt::sizing::table {} {
    variable root
    variable corners
    variable sizes
    set names [dict keys [read_candidates [candidates_path]]]
    if {[file exists [file join $root build sizing drawn tt_10n figures.txt]]} {
        lappend names drawn
    }

    set lines [list "| candidate | tail W/L | maj3 tail W | pair W/L | level 1 W/L |\
        level 2 W/L | level 3 W/L | fingers in series | load W/L | maj3 load L |\
        yt_buf_x1 um2 | yt_maj3_x1 um2 | four corners | mismatch |"\
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach name $names {
        set candidate [candidate $name]
        set row "| $name | [dict get $candidate tail_w]/[dict get $candidate tail_l] |\
            [dict get $candidate maj3_tail_w] |"
        foreach device {pair level1 level2 level3} {
            append row " [dict get $candidate ${device}_w]/[dict get $candidate ${device}_l] |"
        }
        append row " [dict get $candidate level1_series]/[dict get $candidate level2_series]/[dict get $candidate level3_series] |"
        append row " [dict get $candidate load_w]/[dict get $candidate load_l] |"
        append row " [dict get $candidate maj3_load_l] |"
        set area [read_area $name]
        set fits [expr {![string match "does not fit*" $area]}]
        if {$fits} {
            append row [format " %.2f | %.2f |" [dict get $area yt_buf_x1] [dict get $area yt_maj3_x1]]
        } else {
            append row " $area | |"
        }
        set results [corner_results $name $fits]
        if {$fits} {
            lassign [verdict $results] nominal mismatch
            append row " $nominal | $mismatch |"
        } else {
            append row " not measured | not measured |"
        }
        lappend lines $row
    }

    # Summary: the least or largest of each figure over the corners
    lappend lines "" "| candidate | least yt_buf_x1 swing mV | least yt_maj3_x1 swing mV |\
        least margin mV | least driven margin mV | largest distance from 150 mV |\
        highest output 0 V | largest tail error % | largest with maj3 replica % |\
        least mismatch margin mV | VBP span V | delay tt_10n ns |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach name $names {
        lappend lines [summary_row $name]
    }

    set columns {
        vbn_v vbp_v vbnq_v mark_mv buf_swing_mv maj3_swing_mv margin_mv
        driven_buf_swing_mv driven_maj3_swing_mv driven_margin_mv spread_mv one_v zero_v
        mismatch_margin_mv buf_top_vds_mv maj3_top_vds_mv buf_tail_vds_mv maj3_tail_vds_mv
        spread_pct spread_maj3_pct delay_ns crossing_gain
    }
    lappend lines "" "| candidate | corner | [join $columns { | }] |" \
        "|[string repeat {---|} [expr {[llength $columns] + 2}]]"
    foreach name $names {
        foreach {corner process iss temp} $corners {
            set figures [read_figures [file join $root build sizing $name $corner figures.txt]]
            if {[dict exists $figures fits]} {
                continue
            }
            set row "| $name | $corner |"
            foreach column $columns {
                if {[dict exists $figures $column] && \
                        [string is double -strict [dict get $figures $column]]} {
                    set value [dict get $figures $column]
                    set digits [expr {[string match *_v $column] ? 4 : \
                                      ($column eq "crossing_gain" ? 2 : 1)}]
                    append row [format " %.${digits}f |" $value]
                } else {
                    append row " none |"
                }
            }
            lappend lines $row
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        measure {
            if {[catch {yt::sizing::measure [lindex $argv 1] [lindex $argv 2]} message]} {
                puts stderr $message
                exit 1
            }
            puts "sizing: [lindex $argv 1] [lindex $argv 2] done"
        }
        area {
            if {[catch {yt::sizing::area [lindex $argv 1]} message]} {
                puts stderr $message
                exit 1
            }
            puts "sizing: [lindex $argv 1] area $message"
        }
        table {
            if {[catch {yt::sizing::table} message]} {
                puts stderr $message
                exit 1
            }
            puts $message
        }
        decompose {
            if {[catch {yt::sizing::decompose [lindex $argv 1] [lindex $argv 2]} message]} {
                puts stderr $message
                exit 1
            }
            puts "sizing: [lindex $argv 1] [lindex $argv 2] decomposed"
        }
        decomposition {
            if {[catch {yt::sizing::decomposition_table [lrange $argv 1 end]} message]} {
                puts stderr $message
                exit 1
            }
            puts $message
        }
        default {
            puts stderr "usage: tclsh study/sizing.tcl measure CANDIDATE CORNER | area CANDIDATE\
                         | table | decompose CANDIDATE CORNER | decomposition CANDIDATE ..."
            exit 2
        }
    }
}
