# ============================================================================
# liberty.tcl  Liberty of the yt cells, one file per corner
# ============================================================================
#
# Run from the project root as
#   tclsh char/liberty.tcl LIMITS VIEWS OUT CELL ...
# with LIMITS the locked specification, VIEWS a folder that holds lef/ and
# verilog/, and OUT the folder for the Liberty files. Each corner's file is
# named as the corner's lib entry of the specification.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches post.tcl]

namespace eval yt::liberty {
    variable generator "char/liberty.tcl"
    variable corner_keys {name process vdd temp params lib}
}

# ============================================================================
# Input
# ============================================================================

# A TOML string value, with the quotes taken off.
proc yt::liberty::toml_string {value what} {
    if {![regexp {^"([^"\\]*)"$} $value -> inner]} {
        error "liberty: $what is not a string: '$value'"
    }
    return $inner
}

# ============================================================================
# Corners of the specification
# ============================================================================

# Every [[corner]] table of the limits text, as a list of dicts with the
# keys of corner_keys; params is a dict of numbers and lib a path.
proc yt::liberty::corners {text} {
    variable corner_keys
    set corners [list]
    set current ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Table headers
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [finish_corner $current]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }

        # Keys of a corner
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "liberty: line $number of the limits is not 'key = value': $line"
        }
        if {$key ni $corner_keys} {
            continue
        }
        if {[dict exists $current $key]} {
            error "liberty: line $number of the limits sets '$key' of a corner twice"
        }
        dict set current $key [corner_value $key [string trim $value] "line $number"]
    }
    if {$current ne ""} {
        lappend corners [finish_corner $current]
    }
    if {[llength $corners] == 0} {
        error "liberty: the limits hold no \[\[corner\]\]"
    }
    return $corners
}

proc yt::liberty::corner_value {key value where} {
    switch -- $key {
        name - process {
            return [toml_string $value "$key at $where"]
        }
        vdd - temp {
            return [yt::post::number $value "$key at $where"]
        }
        params {
            if {![regexp {^\{(.*)\}$} $value -> inner]} {
                error "liberty: params at $where is not an inline table: '$value'"
            }
            set params [dict create]
            foreach entry [split $inner ","] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $entry -> name item]} {
                    error "liberty: params at $where holds a garbled entry: '$entry'"
                }
                dict set params $name [yt::post::number $item "params.$name at $where"]
            }
            return $params
        }
        lib {
            if {![regexp {^\[\s*("[^"]*")\s*\]$} $value -> item]} {
                error "liberty: lib at $where is not a list of one path: '$value'"
            }
            return [toml_string $item "lib at $where"]
        }
    }
}

# A corner with every key, a positive supply and a positive tail current.
proc yt::liberty::finish_corner {corner} {
    variable corner_keys
    set line [dict get $corner line]
    foreach key $corner_keys {
        if {![dict exists $corner $key]} {
            error "liberty: the corner at line $line of the limits has no '$key'"
        }
    }
    set name [dict get $corner name]
    if {![dict exists $corner params iss]} {
        error "liberty: corner $name has no params.iss"
    }
    foreach {what value} [list vdd [dict get $corner vdd] iss [dict get $corner params iss]] {
        if {$value <= 0} {
            error "liberty: corner $name has $what $value, not above zero"
        }
    }
    return $corner
}

# ============================================================================
# LEF abstract
# ============================================================================

# The macro of the cell in a LEF text, as a dict of width and height in um
# and pins, a dict of each pin's direction and use in file order.
proc yt::liberty::macro {text cell} {
    set inside 0
    set found 0
    set pin ""
    set pins [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {[^\s;]+} $line]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "#"} {
            continue
        }
        if {!$inside} {
            if {$first eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
            }
            continue
        }

        # Statements of the macro
        switch -- $first {
            SIZE {
                if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                    error "liberty: the SIZE of $cell is garbled: '[string trim $line]'"
                }
                set width  [yt::post::number [lindex $words 1] "the width of $cell"]
                set height [yt::post::number [lindex $words 3] "the height of $cell"]
                if {$width <= 0 || $height <= 0} {
                    error "liberty: $cell is $width by $height um, not above zero"
                }
            }
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin [dict create]
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    dict set pins $pin [string tolower $first] [lindex $words 1]
                }
            }
            END {
                if {[lindex $words 1] eq $cell} {
                    set inside 0
                    break
                }
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }

    if {!$found} {
        error "liberty: the LEF holds no MACRO $cell"
    }
    if {$inside} {
        error "liberty: the MACRO $cell has no END"
    }
    if {![info exists width]} {
        error "liberty: the MACRO $cell has no SIZE"
    }
    dict for {name fields} $pins {
        foreach key {direction use} {
            if {![dict exists $fields $key]} {
                error "liberty: pin $name of $cell has no [string toupper $key]"
            }
        }
    }
    return [dict create width $width height $height pins $pins]
}

# Signal, supply and bias pins of a macro: a dict of inputs, outputs,
# power, ground and bias, each a list of names.
proc yt::liberty::pin_kinds {macro cell} {
    set kinds [dict create inputs {} outputs {} power {} ground {} bias {}]
    dict for {name fields} [dict get $macro pins] {
        set direction [dict get $fields direction]
        switch -- [dict get $fields use]/$direction {
            SIGNAL/INPUT  {dict lappend kinds inputs $name}
            SIGNAL/OUTPUT {dict lappend kinds outputs $name}
            POWER/INOUT   {dict lappend kinds power $name}
            GROUND/INOUT  {dict lappend kinds ground $name}
            ANALOG/INOUT  {dict lappend kinds bias $name}
            default {
                error "liberty: pin $name of $cell is USE [dict get $fields use] DIRECTION $direction, which the writer does not know"
            }
        }
    }
    foreach kind {outputs power ground} {
        if {[llength [dict get $kinds $kind]] == 0} {
            error "liberty: $cell has no [string trimright $kind s] pin in its LEF"
        }
    }
    return $kinds
}

# ============================================================================
# Verilog model
# ============================================================================

# The inputs, outputs and assigns of the cell's module, as a dict of inputs,
# outputs and assigns (output name to expression text).
proc yt::liberty::model {text cell} {
    if {![regexp "(?w)^\\s*module\\s+$cell\\s*\\((.*?)^\\s*endmodule" $text -> body]} {
        error "liberty: the Verilog holds no module $cell"
    }
    set result [dict create inputs {} outputs {} assigns [dict create]]
    set power 0
    foreach line [split $body "\n"] {
        set line [string trim $line]

        # Ports under USE_POWER_PINS are the rails and bias tracks
        if {[regexp {^`ifdef\s+USE_POWER_PINS} $line]} {
            set power 1
            continue
        }
        if {[regexp {^`endif} $line]} {
            set power 0
            continue
        }
        if {$power} {
            continue
        }

        if {[regexp {^(input|output)\s+(.*);$} $line -> kind names]} {
            foreach name [split $names ","] {
                dict lappend result ${kind}s [string trim $name]
            }
        } elseif {[regexp {^assign\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*);$} $line -> name expression]} {
            if {[dict exists $result assigns $name]} {
                error "liberty: $cell assigns $name twice"
            }
            dict set result assigns $name $expression
        } elseif {[regexp {^(assign|input|output)\M} $line]} {
            error "liberty: a line of $cell is garbled: '$line'"
        }
    }
    return $result
}

# ============================================================================
# Functions
# ============================================================================

# A Verilog expression of identifiers, ! ~ & ^ | and parentheses as a tree:
# a name, {not TREE} or {OPERATOR LEFT RIGHT}. Verilog binds & before ^
# before |.
proc yt::liberty::parse {expression} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!~&^|()]|\S} $expression]
    set position 0
    set tree [parse_binary $tokens position {| ^ &} $expression]
    if {$position != [llength $tokens]} {
        error "liberty: the expression '$expression' is garbled at '[lindex $tokens $position]'"
    }
    return $tree
}

proc yt::liberty::parse_binary {tokens positionName operators expression} {
    upvar 1 $positionName position
    set operator [lindex $operators 0]
    set rest [lrange $operators 1 end]
    if {$operator eq ""} {
        return [parse_unary $tokens position $expression]
    }
    set tree [parse_binary $tokens position $rest $expression]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        set tree [list $operator $tree [parse_binary $tokens position $rest $expression]]
    }
    return $tree
}

proc yt::liberty::parse_unary {tokens positionName expression} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!" || $token eq "~"} {
        return [list not [parse_unary $tokens position $expression]]
    }
    if {$token eq "("} {
        set tree [parse_binary $tokens position {| ^ &} $expression]
        if {[lindex $tokens $position] ne ")"} {
            error "liberty: the expression '$expression' has an open parenthesis"
        }
        incr position
        return $tree
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        return $token
    }
    if {$token eq ""} {
        error "liberty: the expression '$expression' ends early"
    }
    error "liberty: the expression '$expression' is garbled at '$token'"
}

# The tree with every output that it reads replaced by that output's tree;
# a name that is neither an input nor an output, or a loop, stops the writer.
proc yt::liberty::resolve {tree trees inputs {through {}}} {
    if {[llength $tree] == 1} {
        if {$tree in $inputs} {
            return $tree
        }
        if {[dict exists $trees $tree]} {
            if {$tree in $through} {
                error "liberty: the function of $tree reads itself"
            }
            return [resolve [dict get $trees $tree] $trees $inputs [concat $through $tree]]
        }
        error "liberty: a function reads '$tree', which is no input pin"
    }
    set result [list [lindex $tree 0]]
    foreach operand [lrange $tree 1 end] {
        lappend result [resolve $operand $trees $inputs $through]
    }
    return $result
}

# Liberty text of a tree. Liberty orders the operators differently from
# Verilog, so an operand that is another operator is put in parentheses.
proc yt::liberty::liberty_text {tree} {
    if {[llength $tree] == 1} {
        return $tree
    }
    lassign $tree operator left right
    if {$operator eq "not"} {
        if {[llength $left] == 1} {
            return "!$left"
        }
        return "!([liberty_text $left])"
    }
    set parts [list]
    foreach operand [list $left $right] {
        set text [liberty_text $operand]
        if {[llength $operand] == 3 && [lindex $operand 0] ne $operator} {
            set text "($text)"
        }
        lappend parts $text
    }
    return [join $parts " $operator "]
}

# The Liberty function of each output, after the LEF and the Verilog model
# are found to name the same inputs and outputs.
proc yt::liberty::functions {kinds model cell} {
    foreach kind {inputs outputs} {
        set lef     [lsort [dict get $kinds $kind]]
        set verilog [lsort [dict get $model $kind]]
        if {$lef ne $verilog} {
            error "liberty: the $kind of $cell are {$lef} in its LEF and {$verilog} in its Verilog model"
        }
    }
    set trees [dict create]
    foreach output [dict get $kinds outputs] {
        if {![dict exists $model assigns $output]} {
            error "liberty: the Verilog model of $cell assigns no $output"
        }
        dict set trees $output [parse [dict get $model assigns $output]]
    }
    set result [dict create]
    foreach output [dict get $kinds outputs] {
        set tree [resolve [dict get $trees $output] $trees [dict get $kinds inputs]]
        dict set result $output [liberty_text $tree]
    }
    return $result
}

# ============================================================================
# Liberty text
# ============================================================================

# A value with no trailing zeros, for areas and conditions.
proc yt::liberty::plain {value} {
    set text [format %.6f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

# A current in nA or pA.
proc yt::liberty::current {value} {
    if {$value >= 1e-9} {
        return "[format %.4g [expr {$value * 1e9}]] nA"
    }
    return "[format %.4g [expr {$value * 1e12}]] pA"
}

# Every cell read and checked: a list of dicts with the cell's name, area,
# pin kinds and functions.
proc yt::liberty::read_cells {views cells} {
    set result [list]
    foreach cell $cells {
        set macro [macro [yt::post::read_text [file join $views lef $cell.lef]] $cell]
        set kinds [pin_kinds $macro $cell]
        set model [model [yt::post::read_text [file join $views verilog $cell.v]] $cell]
        lappend result [dict create name $cell \
                            area [expr {[dict get $macro width] * [dict get $macro height]}] \
                            kinds $kinds functions [functions $kinds $model $cell]]
    }
    return $result
}

proc yt::liberty::cell_text {cell} {
    set name [dict get $cell name]
    set kinds [dict get $cell kinds]
    set power  [lindex [dict get $kinds power] 0]
    set ground [lindex [dict get $kinds ground] 0]
    set lines [list]
    lappend lines "    cell ($name) \{"
    lappend lines "        area : [plain [dict get $cell area]];"
    foreach pin [dict get $kinds power] {
        lappend lines "        pg_pin ($pin) \{"
        lappend lines "            pg_type      : primary_power;"
        lappend lines "            voltage_name : $pin;"
        lappend lines "        \}"
    }
    foreach pin [dict get $kinds ground] {
        lappend lines "        pg_pin ($pin) \{"
        lappend lines "            pg_type      : primary_ground;"
        lappend lines "            voltage_name : $pin;"
        lappend lines "        \}"
    }
    foreach pin [dict get $kinds inputs] {
        lappend lines "        pin ($pin) \{"
        lappend lines "            direction          : input;"
        lappend lines "            related_power_pin  : $power;"
        lappend lines "            related_ground_pin : $ground;"
        lappend lines "        \}"
    }
    foreach pin [dict get $kinds outputs] {
        lappend lines "        pin ($pin) \{"
        lappend lines "            direction          : output;"
        lappend lines "            function           : \"[dict get $cell functions $pin]\";"
        lappend lines "            related_power_pin  : $power;"
        lappend lines "            related_ground_pin : $ground;"
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines "\n"]
}

proc yt::liberty::library_text {corner cells} {
    variable generator
    set library [file rootname [file tail [dict get $corner lib]]]
    set name    [dict get $corner name]
    set vdd     [plain [dict get $corner vdd]]
    set temp    [plain [dict get $corner temp]]
    set rule    [string repeat = 76]

    set lines [list]
    lappend lines "/* $rule"
    lappend lines " * $library.lib  Liberty of the yt cells at corner $name"
    lappend lines " * $rule"
    lappend lines " *"
    lappend lines " * Written by $generator from the specification's corners, the LEF"
    lappend lines " * outlines and the Verilog models; do not edit. The corner is the kit's"
    lappend lines " * [dict get $corner process] MOS models at VDD [format %.2f [dict get $corner vdd]] V and $temp C, with a tail current of"
    lappend lines " * [current [dict get $corner params iss]] per gate."
    lappend lines " *"
    lappend lines " * The file holds areas, pins and functions only. Delay, transition, pin"
    lappend lines " * capacitance and static power come from the characteriser's ngspice runs,"
    lappend lines " * which are not written yet. The bias tracks VBN and VBP carry no logic"
    lappend lines " * signal and no supply, and are left out; a row's yt_bias drives them."
    lappend lines " */"
    lappend lines ""
    lappend lines "library ($library) \{"
    lappend lines "    technology (cmos);"
    lappend lines "    delay_model             : table_lookup;"
    lappend lines ""
    lappend lines "    /* Units */"
    lappend lines "    time_unit               : \"1ns\";"
    lappend lines "    voltage_unit            : \"1V\";"
    lappend lines "    current_unit            : \"1nA\";"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    leakage_power_unit      : \"1pW\";"
    lappend lines "    capacitive_load_unit (1, ff);"
    lappend lines ""
    lappend lines "    /* Conditions of the corner */"
    lappend lines "    nom_voltage             : $vdd;"
    lappend lines "    nom_temperature         : $temp;"
    lappend lines "    operating_conditions ($name) \{"
    lappend lines "        voltage     : $vdd;"
    lappend lines "        temperature : $temp;"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : $name;"
    set supplies [list]
    foreach cell $cells {
        foreach kind {power ground} {
            foreach pin [dict get $cell kinds $kind] {
                if {![dict exists $supplies $pin]} {
                    dict set supplies $pin [expr {$kind eq "power" ? $vdd : 0}]
                }
            }
        }
    }
    dict for {pin volts} $supplies {
        lappend lines "    voltage_map ($pin, $volts);"
    }
    foreach cell $cells {
        lappend lines ""
        lappend lines [cell_text $cell]
    }
    lappend lines "\}"
    return [join $lines "\n"]
}

# ============================================================================
# Run
# ============================================================================

# Every file is composed before the first is written, so that a bad input
# leaves no file behind.
proc yt::liberty::write {limits views out cells} {
    if {[llength $cells] == 0} {
        error "liberty: no cell is named"
    }
    set corners [corners [yt::post::read_text $limits]]
    set read [read_cells $views $cells]
    set texts [dict create]
    foreach corner $corners {
        set path [file join $out [file tail [dict get $corner lib]]]
        if {[dict exists $texts $path]} {
            error "liberty: two corners write [file tail $path]"
        }
        dict set texts $path [library_text $corner $read]
    }
    file mkdir $out
    dict for {path text} $texts {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    return [dict keys $texts]
}

proc yt::liberty::main {arguments} {
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh char/liberty.tcl LIMITS VIEWS OUT CELL ..."
        exit 2
    }
    lassign $arguments limits views out
    if {[catch {write $limits $views $out [lrange $arguments 3 end]} result]} {
        puts stderr $result
        exit 1
    }
    puts "liberty: wrote [llength $result] files to $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    yt::liberty::main $::argv
}
