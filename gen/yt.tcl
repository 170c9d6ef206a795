# ============================================================================
# yt.tcl  Generator of the yt STSCL cells and their views
# ============================================================================
#
# Run from the project root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/yt.tcl
# YT_PARAMS names the parameter file (default gen/params.tcl), YT_OUT the
# output folder (default build) and YT_CELLS the cells (default all).

set yt_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {template.tcl check.tcl draw.tcl route.tcl views/views.tcl
              cells/yt_tap.tcl cells/yt_fill.tcl cells/yt_buf_x1.tcl
              cells/yt_maj3_x1.tcl cells/yt_bias.tcl} {
    source [file join $yt_root gen $part]
}

namespace eval yt {
    variable cells {yt_tap yt_fill yt_buf_x1 yt_maj3_x1 yt_bias}
}

# ============================================================================
# Run
# ============================================================================

proc yt::fail {message} {
    puts stderr "yt: $message"
    quit 1 -noprompt
}

proc yt::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc yt::run {} {
    variable scratch
    set param_path [setting YT_PARAMS [file join $::yt_root gen params.tcl]]
    set out        [setting YT_OUT build]
    set cells      [setting YT_CELLS $::yt::cells]

    # Parameters, checked before anything is drawn or written
    if {[catch {::yt::params::check [::yt::params::read_file $param_path]} params]} {
        fail $params
    }
    foreach cell $cells {
        if {$cell ni $::yt::cells} {
            fail "unknown cell '$cell'"
        }
    }

    # Fixed seed for the names of generated devices
    random seed 1

    # Drawing into a temporary folder, moved into place only when all is done
    set stage [file normalize $out.stage]
    file delete -force $stage
    file mkdir $stage/scratch
    set scratch $stage/scratch
    if {[catch {
        foreach cell $cells {
            draw_cell $cell $params $stage
        }
    } message]} {
        file delete -force $stage
        fail $message
    }

    file delete -force $stage/scratch
    file mkdir $out
    foreach kind {mag lef verilog} {
        file mkdir $out/$kind
        foreach path [glob -nocomplain -directory $stage/$kind *] {
            file copy -force $path $out/$kind
        }
    }
    file delete -force $stage
    puts "yt: wrote [llength $cells] cells to $out"
}

proc yt::draw_cell {cell params dir} {
    set ::yt::current_cell ${cell}_build
    load ${cell}_build -silent
    lassign [::yt::cell::$cell $params] width pins
    select top cell
    flatten -nolabels $cell
    load $cell -silent
    select top cell
    edit
    ::yt::views::write_layout $cell $width $pins $dir
    ::yt::views::write_verilog $cell $pins $dir
}

if {[catch {yt::run} message]} {
    yt::fail $message
}
quit -noprompt
