# ============================================================================
# benches.test  Slope factor and gain benches against ngspice and params
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project char junctions.tcl]

set benches [file join $project benches]

# Junction of each output of the schematic cells: that of the drawn
# islands at the sizes of gen/params.tcl, from the records that make
# netlists writes, as the sizing study gives its candidates.
proc drawn_junctions {} {
    global project env
    set kit [yt::junctions::read_kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models diodes.lib]]
    set result [dict create]
    foreach {cell name} {yt_buf_x1 junction_buf yt_maj3_x1 junction_maj3} {
        set islands [yt::junctions::read_record [file join $project build islands $cell.txt] $cell]
        set island [lindex $islands 0]
        set farads [yt::junctions::island_farads $kit [dict get $island area] \
                        [dict get $island perimeter] 0.25 0.40]
        dict set result $name [dict get $farads total]
    }
    return $result
}
set junctions [drawn_junctions]

# ============================================================================
# Figures printed by ngspice
# ============================================================================

# The value printed once as "name = number" for each name, as a dict. A name
# printed never or twice, or with anything but a finite number, stops the test.
proc read_figures {text names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*${name}\\s*=.*$" $text]
        if {[llength $lines] != 1} {
            error "benches: '$name' is printed [llength $lines] times, not once"
        }
        if {![regexp "^\\s*${name}\\s*=\\s*(${number})\\s*$" [lindex $lines 0] -> value]} {
            error "benches: '$name' is not a number: [string trim [lindex $lines 0]]"
        }
        dict set figures $name $value
    }
    return $figures
}

# ============================================================================
# ngspice runs
# ============================================================================

# A bench deck at 25 C and 0.4 V in the typical models, without its title
# and its .end. Its ISS is 100 nA, so that it takes its slopes at 10 nA, where
# the nMOS and the pMOS differ by 3 % and an exchange of the two shows. The
# cells are the schematic ones of the sizing study at the sizes of
# gen/params.tcl, with the junctions of the drawn islands.
# changed gives sizes in micrometres that replace the defaults, in the cells
# and in the deck's own .param lines alike.
proc wrapped_bench {deck {changed {}}} {
    global project
    set values [dict merge [::yt::params::read_file [file join $project gen params.tcl]] \
                    $changed]
    set lines [split [read_bytes $deck] "\n"]
    set kept [list]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $changed $name]} {
            set line ".param $name = [dict get $changed $name]"
        }
        lappend kept $line
    }
    # Sizes written into the cells, since the decks' own .param names differ
    # from the cells' in unit
    set sizes [list]
    dict for {name value} $values {
        if {[regexp {_[wl]$} $name]} {
            lappend sizes "{$name}" "${value}u"
        }
    }
    set cells [string map $sizes [read_bytes [file join $project study cells.sp]]]

    # Mismatch switches of the cells, which the nominal models ignore
    set switches ".param mm_tail = 1 mm_pair = 1 mm_level1 = 1 mm_level2 = 1 mm_level3 = 1\
                  mm_load = 1 level1_series = [dict get $values level1_series]\
                  level2_series = [dict get $values level2_series]\
                  level3_series = [dict get $values level3_series]"
    global junctions
    return [join [list "* benches.test wrapper of [file tail $deck]" \
                      ".lib cornerMOSlv.lib mos_tt" ".temp 25" \
                      ".param vdd = 0.4" ".param iss = 1e-7" \
                      [format ".param junction_buf = %g junction_maj3 = %g" \
                           [dict get $junctions junction_buf] [dict get $junctions junction_maj3]] \
                      $switches $cells {*}$kept] "\n"]
}

# Runs a deck in its own folder under build/tests; returns what ngspice printed.
proc run_ngspice {name text} {
    global env
    set folder [spice_folder $name]

    # Deck and run
    set channel [open [file join $folder run.sp] w]
    puts $channel "$text\n.end"
    close $channel
    set env(PDK) ihp-sg13g2
    set output [exec sh -c {cd "$1" && ngspice -b run.sp} sh $folder 2>@1]
    if {[regexp -nocase -line {^.*(error|too many args|no such vector|failed).*$} $output line]} {
        error "benches: ngspice in $folder: $line"
    }
    return $output
}

# ============================================================================
# Slope factor against gm/ID
# ============================================================================

# n = ID / (gm UT) from the model's operating point, at the gate voltage where
# each device of nslope.sp carries iss.
set operating_point {
.control
dc vgn 0 0.8 0.001
let current = abs(i(vyn))
meas dc gate_n when current = 1e-8
alter vgn dc = $&gate_n
dc vgp -0.2 0.8 0.001
let current = abs(i(vdp))
meas dc gate_p when current = 1e-8
alter vgp dc = $&gate_p
op
let id_n = abs(@n.xdut.xm1.nsg13_lv_nmos[ids])
let gm_n = abs(@n.xdut.xm1.nsg13_lv_nmos[gm])
let id_p = abs(@n.xmp.nsg13_lv_pmos[ids])
let gm_p = abs(@n.xmp.nsg13_lv_pmos[gm])
echo "id_n = $&id_n"
echo "gm_n = $&gm_n"
echo "id_p = $&id_p"
echo "gm_p = $&gm_p"
echo "thermal = $&v(thermal)"
.endc
}

proc agree {slope reference} {
    return [expr {abs($slope / $reference - 1.0) <= 0.01}]
}

set printed [run_ngspice nslope_tt_10n \
    "[wrapped_bench [file join $benches nslope.sp]]\n$operating_point"]
set figures [read_figures $printed {n_n n_p id_n gm_n id_p gm_p thermal}]
dict with figures {
    set gm_n_factor [expr {$id_n / ($gm_n * $thermal)}]
    set gm_p_factor [expr {$id_p / ($gm_p * $thermal)}]
}

# Each result pairs the agreement with a check that the point carries 10 nA.
test slope-nmos {n_n from the slope is n from gm/ID of the nMOS} -body {
    list [agree [dict get $figures n_n] $gm_n_factor] \
         [expr {abs([dict get $figures id_n] / 1e-8 - 1) < 0.01}]
} -result {1 1}

test slope-pmos {n_p from the slope is n from gm/ID of the pMOS} -body {
    list [agree [dict get $figures n_p] $gm_p_factor] \
         [expr {abs([dict get $figures id_p] / 1e-8 - 1) < 0.01}]
} -result {1 1}

test slope-double {twice the slope factor fails the assertion} -body {
    list [agree [expr {2 * [dict get $figures n_n]}] $gm_n_factor] \
         [agree [expr {2 * [dict get $figures n_p]}] $gm_p_factor]
} -result {0 0}

# n_n and n_p can lie within 1 % of each other, so an exchange of the two
# devices is found by moving one device's size at a time: only its own
# figure may follow.
proc moved {changed} {
    global benches figures
    set name moved_[join [dict keys $changed] _]
    set printed [run_ngspice $name [wrapped_bench [file join $benches nslope.sp] $changed]]
    set result [list]
    foreach name {n_n n_p} {
        set value [dict get [read_figures $printed {n_n n_p}] $name]
        lappend result [expr {abs($value / [dict get $figures $name] - 1.0)}]
    }
    return $result
}

test slope-swapped {a changed load moves n_p alone, a shorter pair n_n alone} -body {
    lassign [moved {load_l 0.50}] pair_by_load load_by_load
    lassign [moved {pair_l 0.15}] pair_by_pair load_by_pair
    list [expr {$load_by_load > 0.01}] [expr {$pair_by_load < 0.001}] \
         [expr {$pair_by_pair > 0.01}] [expr {$load_by_pair < 0.001}]
} -result {1 1 1 1}

test agree-limit {0.9 % agrees and 1.1 % does not, above and below} -body {
    list [agree 1.009 1.0] [agree 0.991 1.0] [agree 1.011 1.0] [agree 0.989 1.0]
} -result {1 1 0 0}

# ============================================================================
# Device sizes against gen/params.tcl
# ============================================================================

# Each kit device of a deck as instance, size name (pair, tail, load) and its
# width and length in micrometres from the deck's .param lines.
proc deck_devices {deck} {
    set text [read_bytes $deck]
    set devices [list]
    foreach {line instance size} [regexp -all -inline -line -nocase \
            {^(X\S+)\s.*\ssg13_lv_[np]mos\s+w=\{(\w+)_w\*1e-6\}\s+l=\{\2_l\*1e-6\}\s*$} $text] {
        set values [list]
        foreach side {w l} {
            if {![regexp -line "^\\.param\\s+${size}_${side}\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
                error "benches: [file tail $deck] has no .param ${size}_${side}"
            }
            lappend values $value
        }
        lappend devices [list $instance $size {*}$values]
    }
    set count [llength [regexp -all -inline -line -nocase {^X\S+\s.*\ssg13_lv_[np]mos\s} $text]]
    if {$count != [llength $devices]} {
        error "benches: [file tail $deck] sizes a kit device without the .param names"
    }
    return $devices
}

# The devices whose sizes differ from a parameter file, as "instance size".
proc size_misses {deck params} {
    set values [::yt::params::read_file $params]
    set misses [list]
    foreach device [deck_devices $deck] {
        lassign $device instance size width length
        if {$width != [dict get $values ${size}_w] || $length != [dict get $values ${size}_l]} {
            lappend misses "$instance $size"
        }
    }
    return $misses
}

set defaults [file join $project gen params.tcl]

test sizes-nslope {nslope.sp sizes its lone pMOS as the load} -body {
    list [size_misses [file join $benches nslope.sp] $defaults] \
         [lmap device [deck_devices [file join $benches nslope.sp]] {lrange $device 0 1}]
} -result {{} {{XMP load}}}

test sizes-gain {gain.sp sizes slope, replica and reference devices by params} -body {
    list [size_misses [file join $benches gain.sp] $defaults] \
         [lmap device [deck_devices [file join $benches gain.sp]] {lrange $device 0 1}]
} -result {{} {{XMN pair} {XMP load} {XRL load} {XRP pair} {XRT tail}}}

test sizes-swing {swing.sp sizes its slope devices as the pair and one finger of each level} -body {
    list [size_misses [file join $benches swing.sp] $defaults] \
         [lmap device [deck_devices [file join $benches swing.sp]] {lrange $device 0 1}]
} -result {{} {{XMN pair} {XMN1 level1} {XMN2 level2} {XMN3 level3}}}

test sizes-changed {a changed default leaves both benches behind} -body {
    set values [::yt::params::read_file $defaults]
    set changed [params_with load_l [format %.2f [expr {[dict get $values load_l] + 0.05}]]]
    list [size_misses [file join $benches nslope.sp] $changed] \
         [size_misses [file join $benches gain.sp] $changed]
} -result {{{XMP load}} {{XMP load} {XRL load}}}

test sizes-literal {a device sized by a number stops the test} -body {
    set path [file join [temporary_folder] literal.sp]
    set channel [open $path w]
    puts $channel "* literal\n.param pair_w = 1\n.param pair_l = 1"
    puts $channel "XMN d g 0 0 sg13_lv_nmos w={pair_w*1e-6} l={pair_l*1e-6}"
    puts $channel "XMT d g 0 0 sg13_lv_nmos w=0.6u l=1u"
    close $channel
    deck_devices $path
} -returnCodes error -result "benches: literal.sp sizes a kit device without the .param names"

# ============================================================================
# Garbled and missing output
# ============================================================================

test figures-read {a printed figure is read as it stands} -body {
    read_figures "n_n = 1.2574\nn_p = 1.3751" {n_n n_p}
} -result {n_n 1.2574 n_p 1.3751}

test figures-missing {a figure that ngspice never printed stops the test} -body {
    read_figures [regsub -all -line {^n_p = .*$} $printed ""] {n_n n_p}
} -returnCodes error -result "benches: 'n_p' is printed 0 times, not once"

test figures-empty {an empty output stops the test} -body {
    read_figures "" {n_n}
} -returnCodes error -result "benches: 'n_n' is printed 0 times, not once"

test figures-garbled {a figure that is no number stops the test} -body {
    read_figures "n_n = 1.2.5" {n_n}
} -returnCodes error -result "benches: 'n_n' is not a number: n_n = 1.2.5"

test figures-nan {a figure of nan stops the test} -body {
    read_figures "n_n = nan" {n_n}
} -returnCodes error -result "benches: 'n_n' is not a number: n_n = nan"

test figures-blank {a name with no value stops the test} -body {
    read_figures "n_n =" {n_n}
} -returnCodes error -result "benches: 'n_n' is not a number: n_n ="

test figures-twice {a figure printed twice stops the test} -body {
    read_figures "n_n = 1.25\nn_n = 1.26" {n_n}
} -returnCodes error -result "benches: 'n_n' is printed 2 times, not once"

cleanupTests
