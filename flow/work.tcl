# The run's folder: the first argument, the sign-off bench's folder, or
# build/flow. It never lies in the repository outside build/.
proc work_folder {root arguments} {
    if {[llength $arguments] > 0} {
        set work [file normalize [lindex $arguments 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    if {[string first $root/ $work/] == 0 && [string first $root/build/ $work/] != 0} {
        fail "$work lies in the repository outside build/"
    }
    return $work
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
