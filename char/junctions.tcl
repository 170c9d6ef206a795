# ============================================================================
# junctions.tcl  Project netlist: Magic's extraction plus island junctions
# ============================================================================
#
# The kit's Magic extraction gives an NWell no capacitance to the substrate,
# so the junction of every load island is missing from the netlist that
# signoff extract writes. This script adds one capacitor per island, from
# the island record of klayout/islands.py and the kit's NWell to substrate
# diode ddnwpsub, between the island's net and VSS. Sign-off refuses a diode
# in an extracted netlist, so each junction is the capacitance of the kit's
# model at the node's operating voltage.

source [file join [file dirname [file normalize [info script]]] .. benches post.tcl]

namespace eval yt::junctions {
    # Nets that yt_bias holds at VREF = VDD - V_SW: the replica output R2
    # and the reference node IREF, which the tail regulator holds at VREF.
    variable held {R2 IREF}

    # Ports at a bias of their own, which no island's range covers
    variable biased {VBN VBP VREF VSS}

    # Parts of ddnwpsub that carry charge, with the kit's model of each:
    # the island's bottom and side wall, and a fixed side-wall length per
    # device that the kit fits to the corners of its test structures.
    variable parts {
        area      doutcaparea_mod   {cj   mj   vj}
        perimeter doutcaparea_mod   {cjsw mjsw php}
        corner    doutcapcorner_mod {cjsw mjsw php}
    }
}

# ============================================================================
# Kit model
# ============================================================================

# A model parameter of the kit, an expression of xds, at xds = 0: the
# islands are plain NWells with no isolation box distance.
proc yt::junctions::kit_value {text what} {
    set text [string trim $text "' "]
    if {![regexp {^[-+*/().0-9eE xdsqrtln]+$} $text]} {
        error "junctions: $what is no expression of xds: '$text'"
    }
    regsub -all {\mxds\M} $text 0.0 text
    regsub -all {\mln\(} $text log( text
    if {[catch {expr $text} value] || ![string is double -strict $value]} {
        error "junctions: $what does not evaluate: '$text'"
    }
    return [expr {double($value)}]
}

# The text of the subcircuit ddnwpsub in the kit's diode models.
proc yt::junctions::kit_body {text} {
    set start [string first ".subckt ddnwpsub " $text]
    set end [string first ".ends ddnwpsub" $text]
    if {$start < 0 || $end < $start} {
        error "junctions: the diode models hold no subcircuit ddnwpsub"
    }
    return [string range $text $start $end]
}

# The parameters of one .model inside ddnwpsub, as a dict.
proc yt::junctions::kit_model {body name} {
    set at [string first ".model $name " $body]
    if {$at < 0} {
        error "junctions: ddnwpsub holds no model $name"
    }
    set values [dict create]
    set first 1
    foreach line [split [string range $body $at end] "\n"] {
        if {!$first && ![string match "+*" $line]} {
            break
        }
        set first 0
        foreach {all key value} [regexp -all -inline {([a-z]+)=('[^']*'|\S+)} $line] {
            dict set values $key $value
        }
    }
    return $values
}

# The side-wall length that ddnwpsub gives its corner diode, per device.
proc yt::junctions::corner_length {body} {
    if {![regexp -line {^doutcapcorner\s.*\spj=mf\*([0-9.]+)\s*$} $body -> length]} {
        error "junctions: ddnwpsub's corner diode has no pj=mf*LENGTH"
    }
    return [yt::post::number $length "the corner length of ddnwpsub"]
}

# Zero-bias capacitance, grading and built-in voltage of each part, in
# farads per um2, per um and per device.
proc yt::junctions::read_kit {path} {
    variable parts
    set body [kit_body [yt::post::read_text $path]]
    set kit [dict create corner_um [corner_length $body]]
    foreach {part model keys} $parts {
        set values [kit_model $body $model]
        set numbers {}
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "junctions: $model has no $key"
            }
            lappend numbers [kit_value [dict get $values $key] "$model $key"]
        }
        dict set kit $part $numbers
    }
    return $kit
}

# ============================================================================
# Capacitance at the operating voltage
# ============================================================================

# Charge of a junction part per unit of its zero-bias capacitance, at a
# reverse bias of volts.
proc yt::junctions::charge {volts grading built_in} {
    return [expr {$built_in / (1.0 - $grading)
                  * pow(1.0 + $volts / $built_in, 1.0 - $grading)}]
}

# Capacitance of a part over a node that moves from low to high volts: the
# charge it takes over that step, divided by the step. A node held at one
# voltage (low equal to high) takes the capacitance at that voltage.
proc yt::junctions::part_farads {zero grading built_in low high} {
    if {$high - $low < 1e-9} {
        return [expr {$zero / pow(1.0 + $low / $built_in, $grading)}]
    }
    set step [expr {[charge $high $grading $built_in] - [charge $low $grading $built_in]}]
    return [expr {$zero * $step / ($high - $low)}]
}

# Capacitance of one island of area um2 and perimeter um, as a dict of its
# parts and total in farads.
proc yt::junctions::island_farads {kit area perimeter low high} {
    set sizes [dict create area $area perimeter $perimeter corner [dict get $kit corner_um]]
    set result [dict create]
    set total 0.0
    foreach part {area perimeter corner} {
        lassign [dict get $kit $part] unit grading built_in
        set zero [expr {$unit * [dict get $sizes $part]}]
        set farads [part_farads $zero $grading $built_in $low $high]
        dict set result $part $farads
        set total [expr {$total + $farads}]
    }
    dict set result total $total
    return $result
}

# Voltage range of an island's net: VDD's well sits at VDD, a held net at
# VREF, and a signal port of the cell swings from VDD - V_SW to VDD. Any
# other net has no known range, and fails.
proc yt::junctions::net_range {net ports vdd swing} {
    variable held
    variable biased
    set name [string toupper $net]
    if {$name eq "VDD"} {
        return [list $vdd $vdd]
    }
    if {$name in $held} {
        return [list [expr {$vdd - $swing}] [expr {$vdd - $swing}]]
    }
    if {$name in [string toupper $ports] && $name ni $biased} {
        return [list [expr {$vdd - $swing}] $vdd]
    }
    error "junctions: an island on $net has no operating range, since $net is neither VDD, a net held at VREF nor a signal port"
}

# ============================================================================
# Island record
# ============================================================================

# The islands of a record, as a list of dicts with index, net, area and
# perimeter; the record must name the cell and hold as many islands as it
# says.
proc yt::junctions::read_record {path cell} {
    set text [yt::post::read_text $path]
    set count ""
    set islands {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "[file tail $path] line $number"
        if {[lindex $words 0] eq "cell"} {
            if {$count ne "" || [llength $words] != 4 || [lindex $words 2] ne "islands"
                || ![string is digit -strict [lindex $words 3]]} {
                error "junctions: $where is no single 'cell NAME islands COUNT': '$line'"
            }
            if {[lindex $words 1] ne $cell} {
                error "junctions: $where names the cell [lindex $words 1], not $cell"
            }
            set count [lindex $words 3]
            continue
        }
        if {$count eq "" || [llength $words] != 13 || [lindex $words 0] ne "island"
            || [lindex $words 2] ne "net" || [lindex $words 4] ne "area_um2"
            || [lindex $words 6] ne "perimeter_um" || [lindex $words 8] ne "box"} {
            error "junctions: $where is no island line: '$line'"
        }
        set index [lindex $words 1]
        if {$index ne [expr {[llength $islands] + 1}]} {
            error "junctions: $where numbers an island $index out of order"
        }
        set area [yt::post::number [lindex $words 5] "the area on $where"]
        set perimeter [yt::post::number [lindex $words 7] "the perimeter on $where"]
        if {$area <= 0 || $perimeter <= 0} {
            error "junctions: $where gives an island no size"
        }
        lappend islands [dict create index $index net [lindex $words 3] \
                             area $area perimeter $perimeter]
    }
    if {$count eq ""} {
        error "junctions: [file tail $path] holds no 'cell NAME islands COUNT' line"
    }
    if {$count != [llength $islands]} {
        error "junctions: [file tail $path] says $count islands and lists [llength $islands]"
    }
    return $islands
}

# ============================================================================
# Netlist
# ============================================================================

# Magic's flat netlist of the cell: its text, its ports, its nodes by
# lower-case name, each with the spelling that the netlist uses, and the
# body nets of its pMOS, in lower case.
proc yt::junctions::read_extracted {path cell} {
    set text [yt::post::read_text $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "junctions: [file tail $path] holds no subcircuit $cell"
    }
    if {[regexp -all -nocase -line {^\.ends\M} $text] != 1} {
        error "junctions: [file tail $path] does not hold one .ends"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set nodes [dict create]
    foreach port $ports {
        dict set nodes [string tolower $port] $port
    }
    set bodies {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 5] eq "sg13_lv_pmos"} {
            lappend bodies [string tolower [lindex $words 4]]
        }
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[Xx]} {set terminals [lrange $words 1 end-1]}
            {[CcRr]} {set terminals [lrange $words 1 2]}
            default {continue}
        }
        foreach word $terminals {
            if {[string first = $word] < 0} {
                dict set nodes [string tolower $word] $word
            }
        }
    }
    if {![dict exists $nodes vss]} {
        error "junctions: [file tail $path] has no node VSS"
    }
    return [list $text $ports $nodes [lsort -unique $bodies]]
}

# The project netlist's text.
proc yt::junctions::netlist {kit record extracted cell vdd swing} {
    lassign [read_extracted $extracted $cell] text ports nodes bodies
    set islands [read_record $record $cell]

    # Every island on a node, every pMOS body on an island, and every
    # island on a pMOS body or VDD
    foreach island $islands {
        set net [dict get $island net]
        if {![dict exists $nodes [string tolower $net]]} {
            error "junctions: island [dict get $island index] of $cell names the net $net, which is no node of [file tail $extracted]"
        }
    }
    set island_nets [lsort -unique [lmap island $islands {string tolower [dict get $island net]}]]
    foreach body $bodies {
        if {$body ni $island_nets} {
            error "junctions: [file tail $extracted] has a pMOS body on [dict get $nodes $body], which no island of [file tail $record] carries"
        }
    }
    foreach island $islands {
        set net [string tolower [dict get $island net]]
        if {$net ni $bodies && $net ne "vdd"} {
            error "junctions: island [dict get $island index] of $cell is on [dict get $island net], which holds no pMOS body in [file tail $extracted]"
        }
    }

    set lines {}
    set added 0.0
    foreach island $islands {
        set net [dict get $island net]
        lassign [net_range $net $ports $vdd $swing] low high
        set farads [island_farads $kit [dict get $island area] [dict get $island perimeter] $low $high]
        lappend lines [format "* island %d, %.4f um2, %.3f um, %.3f to %.3f V: area %.4g, side %.4g, corner %.4g F" \
                           [dict get $island index] [dict get $island area] \
                           [dict get $island perimeter] $low $high \
                           [dict get $farads area] [dict get $farads perimeter] \
                           [dict get $farads corner]]
        lappend lines [format "CJ%d %s %s %.6g" [dict get $island index] \
                           [dict get $nodes [string tolower $net]] [dict get $nodes vss] \
                           [dict get $farads total]]
        set added [expr {$added + [dict get $farads total]}]
    }

    regexp -nocase -line -indices {^\.ends\M} $text ends
    set header [join [list \
        "* [string repeat = 76]" \
        "* $cell.spice  Magic's extraction with the NWell island junctions" \
        "* [string repeat = 76]" \
        "* Generated by char/junctions.tcl from [file tail $extracted] and [file tail $record]," \
        "* with the kit's ddnwpsub at xds = 0 and VDD = $vdd V, V_SW = $swing V; do not edit." \
        ""] "\n"]
    set junctions [join [concat [list "* NWell island junctions to the substrate"] $lines] "\n"]
    set body "[string range $text 0 [expr {[lindex $ends 0] - 1}]]$junctions\n[string range $text [lindex $ends 0] end]"
    return [list "$header\n$body" [llength $islands] $added]
}

# ============================================================================
# Entry
# ============================================================================

proc yt::junctions::main {arguments} {
    if {[llength $arguments] != 6} {
        puts stderr "usage: tclsh char/junctions.tcl DIODES VDD SWING RECORD EXTRACTED OUT"
        exit 2
    }
    lassign $arguments diodes vdd swing record extracted out
    set cell [file rootname [file tail $out]]
    if {[catch {
        set vdd [yt::post::number $vdd "VDD"]
        set swing [yt::post::number $swing "the swing"]
        if {$swing <= 0 || $swing >= $vdd} {
            error "junctions: the swing of $swing V does not lie inside VDD = $vdd V"
        }
        lassign [netlist [read_kit $diodes] $record $extracted $cell $vdd $swing] text count added
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
    } result]} {
        puts stderr $result
        exit 1
    }
    puts [format "junctions: %s  islands = %d  added_fF = %.3f" $cell $count [expr {$added * 1e15}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    yt::junctions::main $::argv
}
