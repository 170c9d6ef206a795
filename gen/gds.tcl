# ============================================================================
# gds.tcl  Writes the GDS of every committed layout into build/gds
# ============================================================================

foreach path [lsort [glob -directory mag *.mag]] {
    set cell [file rootname [file tail $path]]
    load $path -silent
    gds write build/gds/$cell.gds
}
quit -noprompt
