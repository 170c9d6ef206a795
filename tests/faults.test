# ============================================================================
# faults.test  Planted fault patches apply to the committed files
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Files that a patch changes, from its +++ lines, without the a/ or b/ prefix
proc patched_files {patch} {
    set channel [open $patch r]
    set text [read $channel]
    close $channel
    set files [list]
    foreach {line path} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
        lappend files $path
    }
    return $files
}

test tool-present {patch is on this machine} -body {
    expr {[auto_execok patch] ne ""}
} -result 1

# Each patch in a dry run on a copy of the files it touches, as sign-off
# plants it; a generator change that moves the patched lines shows here first.
foreach patch [lsort [glob -nocomplain -directory [file join $project tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    test applies-$name "$name applies cleanly to the committed files" -body {
        set copy [file join [temporary_folder] fault_$name]
        file delete -force $copy
        set files [patched_files $patch]
        foreach path $files {
            file mkdir [file join $copy [file dirname $path]]
            file copy [file join $project $path] [file join $copy $path]
        }
        set printed [exec patch -p1 --dry-run --force -d $copy -i $patch 2>@1]
        list [llength $files] [regexp -nocase {fuzz|offset|reject|fail} $printed]
    } -match regexp -result {^[1-9][0-9]* 0$}
}

cleanupTests
