# ============================================================================
# junctions.tcl  Load island junctions of yt_buf_x1 at each load size
# ============================================================================

namespace eval yt::junction_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell         yt_buf_x1
    variable vdd          0.40           ;# V, the specification's supply
    variable swing        0.15           ;# V, the output swing that yt_bias holds
    variable candidates   study/candidates.txt

    # Load sizes of a candidate, as its width and length columns
    variable size_columns {
        load_w  load_l
        load_w  maj3_load_l
    }

    # Table columns, after load W and L
    variable columns {
        "island W um"  "island H um"  "area um2"  "perimeter um"
        "bottom fF"    "side wall fF" "corner fF" "total fF"
    }
}

# Parameter reader of the generator, candidate reader of the sizing study
# and junction model of the project netlist; the last two guard their
# entries, so sourcing runs neither.
source [file join $yt::junction_table::root gen check.tcl]
source [file join $yt::junction_table::root study sizing.tcl]
source [file join $yt::junction_table::root char junctions.tcl]

# ============================================================================
# Load sizes
# ============================================================================

# The distinct load sizes of a candidates file as {W L} pairs, in rising W
# and then L; sizes are equal by value, and the first spelling is kept.
proc yt::junction_table::load_sizes {path} {
    variable size_columns
    set sizes [list]
    dict for {name candidate} [yt::sizing::read_candidates $path] {
        foreach {width length} $size_columns {
            set size [list [dict get $candidate $width] [dict get $candidate $length]]
            set known 0
            foreach seen $sizes {
                if {[lindex $seen 0] == [lindex $size 0] && [lindex $seen 1] == [lindex $size 1]} {
                    set known 1
                    break
                }
            }
            if {!$known} {
                lappend sizes $size
            }
        }
    }
    return [lsort -real -index 0 [lsort -real -index 1 $sizes]]
}

# ============================================================================
# Parameter file
# ============================================================================

# The generator's defaults with the load width and length replaced; the
# maj3 load keeps its default length unless that is under the new length.
proc yt::junction_table::write_params {path width length} {
    variable root
    set defaults [file join $root gen params.tcl]
    set maj3 [dict get [yt::params::read_file $defaults] maj3_load_l]
    if {$maj3 < $length} {
        set maj3 $length
    }
    set values [dict create load_w $width load_l $length maj3_load_l $maj3]

    set lines [list]
    set replaced [list]
    foreach line [split [yt::post::read_text $defaults] "\n"] {
        if {[regexp {^([a-z0-9_]+)\s} $line -> name] && [dict exists $values $name]} {
            set line [format "%-14s %s" $name [dict get $values $name]]
            lappend replaced $name
        }
        lappend lines $line
    }
    if {[llength $replaced] != [dict size $values]} {
        error "junctions: gen/params.tcl does not set load_w, load_l and maj3_load_l once each"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

# ============================================================================
# Generator, GDS and island record
# ============================================================================

# Draws the cell into the views folder; returns "" when it is drawn, or the
# generator's message for a size that does not fit. Only a message of the
# generator's own checks (parameter or generator) counts as such a size,
# so that a Tcl error or a crash still stops the table.
proc yt::junction_table::generate {params views log} {
    variable root
    variable cell
    set status [catch {
        exec env YT_PARAMS=$params YT_OUT=$views YT_CELLS=$cell \
            magic -dnull -noconsole -rcfile [yt::sizing::rcfile] [file join $root gen yt.tcl] >& $log
    } message]
    if {!$status} {
        return ""
    }
    set refusal ""
    if {[lindex $::errorCode 0] eq "CHILDSTATUS" && [file readable $log]} {
        set refusal [yt::sizing::fit_message [yt::post::read_text $log]]
    }
    if {$refusal eq ""} {
        error "junctions: the generator failed ($message), see $log"
    }
    return $refusal
}

# ============================================================================
# Islands
# ============================================================================

# The islands of a record as dicts of index, net, area and perimeter from
# char/junctions.tcl's reader, with the width and height of each box.
proc yt::junction_table::read_islands {path cell} {
    set islands [yt::junctions::read_record $path $cell]
    set boxes [list]
    foreach line [split [yt::post::read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "island"} {
            continue
        }
        set what "the box of island [lindex $words 1] in [file tail $path]"
        lassign [lmap value [lrange $words 9 12] {yt::post::number $value $what}] left bottom right top
        if {$right <= $left || $top <= $bottom} {
            error "junctions: $what is empty"
        }
        lappend boxes [list [expr {$right - $left}] [expr {$top - $bottom}]]
    }
    set result [list]
    foreach island $islands box $boxes {
        lassign $box width height
        lappend result [dict merge $island [dict create width $width height $height]]
    }
    return $result
}

# The island of the cell's two. The sizing study's check asks one island
# on each output with equal area and perimeter, and the table asks equal
# boxes as well, since it prints one island's width and height.
proc yt::junction_table::same_island {islands kit} {
    variable cell
    yt::sizing::output_junction $islands $cell $kit
    lassign $islands first second
    foreach name {width height} {
        set values [lmap island $islands {format %.3f [dict get $island $name]}]
        if {[lindex $values 0] ne [lindex $values 1]} {
            error "junctions: the islands of $cell differ in $name:\
                   [dict get $first net] [lindex $values 0], [dict get $second net] [lindex $values 1]"
        }
    }
    return $first
}

# ============================================================================
# Table
# ============================================================================

# One table row of a load size and its island.
proc yt::junction_table::row {width length island kit} {
    variable vdd
    variable swing
    set farads [yt::junctions::island_farads $kit [dict get $island area] \
                    [dict get $island perimeter] [expr {$vdd - $swing}] $vdd]
    set cells [list $width $length]
    foreach name {width height area perimeter} {
        lappend cells [format %.3f [dict get $island $name]]
    }
    foreach part {area perimeter corner total} {
        lappend cells [format %.3f [expr {[dict get $farads $part] * 1e15}]]
    }
    return "| [join $cells { | }] |"
}

# The row of a load size that the template cannot hold.
proc yt::junction_table::unfit_row {width length message} {
    variable columns
    set empty [string repeat " |" [expr {[llength $columns] - 1}]]
    return "| $width | $length | $message |$empty"
}

proc yt::junction_table::table {rows} {
    variable cell
    variable columns
    variable vdd
    variable swing
    set header [concat [list "load W um" "load L um"] $columns]
    set lines [list \
        "<!-- table.md  written by study/junctions.tcl, do not edit -->" "" \
        [format "NWell islands of %s at each load size of study/candidates.txt, and their\
                 junction to the substrate from the kit's ddnwpsub at xds = 0, for an output\
                 that swings from %.2f to %.2f V." $cell [expr {$vdd - $swing}] $vdd] "" \
        "| [join $header { | }] |" \
        "|[string repeat {---|} [llength $header]]"]
    return [join [concat $lines $rows] "\n"]
}

# ============================================================================
# Run
# ============================================================================

# The row of one load size, drawn into its own fresh folder.
proc yt::junction_table::size_row {out width length kit} {
    variable cell
    set folder [file join $out ${width}_$length]
    file delete -force $folder
    file mkdir $folder

    # Parameters and drawing
    set params [file join $folder params.tcl]
    write_params $params $width $length
    set views [file join $folder views]
    set refusal [generate $params $views [file join $folder generator.log]]
    if {$refusal ne ""} {
        puts "  yt: $refusal"
        return [unfit_row $width $length "does not fit: $refusal"]
    }

    # GDS and island record
    set gds [file join $folder $cell.gds]
    yt::sizing::write_gds [file join $views mag $cell.mag] $gds [file join $folder gds.log]
    set record [file join $folder islands.txt]
    yt::sizing::write_record $gds $record

    set island [same_island [read_islands $record $cell] $kit]
    return [row $width $length $island $kit]
}

proc yt::junction_table::run {out} {
    variable root
    variable candidates
    global env
    set started [clock milliseconds]
    set out [file normalize $out]
    file mkdir $out
    file delete [file join $out table.md]

    # Kit and sizes, read before any size is drawn
    yt::sizing::rcfile
    set sizes [load_sizes [file join $root $candidates]]
    set kit [yt::junctions::read_kit \
                 [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]]

    # One row a size
    set rows [list]
    set number 0
    foreach size $sizes {
        lassign $size width length
        incr number
        puts "junctions: $number of [llength $sizes]  load $width x $length um"
        lappend rows [size_row $out $width $length $kit]
    }

    set channel [open [file join $out table.md] w]
    puts $channel [table $rows]
    close $channel
    puts [format "junctions: wrote %s, %d sizes in %.0f s" [file join $out table.md] \
              [llength $sizes] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

proc yt::junction_table::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh study/junctions.tcl OUT_FOLDER"
        exit 2
    }
    if {[catch {run [lindex $arguments 0]} message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    yt::junction_table::main $::argv
}
