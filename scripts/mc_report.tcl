namespace eval mc {}

# one figure printed as "name = number"
proc mc::figure {text name path} {
    if {![regexp -line "^$name = (\\S*)\\s*$" $text -> value]} {
        error "$path: no $name in it"
    }
    if {![string is double -strict $value]} {
        error "$path: '$value' for $name is not a number"
    }
    return $value
}

proc mc::read_file {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# figures of one sample, from the measurement's log and the deck's log
proc mc::sample {folder} {
    set post [file join $folder post.log]
    set run [file join $folder run.log]
    set text [mc::read_file $post]
    if {![regexp -line {^thresholds, mV of vd: (.*)$} $text -> values]} {
        error "$post: no thresholds in it"
    }
    if {[llength $values] != 63} {
        error "$post: [llength $values] thresholds, not 63"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$post: threshold '$value' is not a number"
        }
    }
    set free [mc::figure $text no_missing $post]
    if {$free ne "0" && $free ne "1"} {
        error "$post: no_missing is $free, not 0 or 1"
    }
    set step [expr {[lindex $values 1] - [lindex $values 0]}]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        set step [expr {min($step, $high - $low)}]
    }
    set step [format %.3f $step]
    set log [mc::read_file $run]
    dict create thresholds $values free $free least_step_mv $step \
        dnl_lsb [mc::figure $text dnl_lsb $post] inl_lsb [mc::figure $text inl_lsb $post] \
        i_frontend_ua [mc::figure $log i_frontend_ua $run] min_slope [mc::figure $log min_slope $run]
}

# sample folders in order; a gap in the numbering is a lost sample
proc mc::folders {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types d *] {
        if {[regexp {_sample_(\d+)$} [file tail $path] -> number]} {
            lappend found [list $number $path]
        } else {
            lappend found {*}[mc::folders $path]
        }
    }
    return $found
}

proc mc::samples {folder} {
    set found [lsort -integer -index 0 [mc::folders $folder]]
    if {[llength $found] == 0} {
        error "$folder: no sample was run"
    }
    set expected 1
    foreach entry $found {
        if {[lindex $entry 0] != $expected} {
            error "$folder: sample $expected is missing"
        }
        incr expected
    }
    lmap entry $found {lindex $entry 1}
}

proc mc::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

proc mc::spread {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [mc::median $values] [lindex $sorted end]
}

proc mc::report {folder} {
    set lines {}
    set free 0
    foreach name {i_frontend_ua min_slope dnl_lsb inl_lsb least_step_mv} {
        set all($name) {}
    }
    set paths [mc::samples $folder]
    foreach path $paths {
        set sample [mc::sample $path]
        set label [file tail $path]
        lappend lines "$label: thresholds, mV of vd: [dict get $sample thresholds]"
        set figures {}
        foreach name {i_frontend_ua min_slope dnl_lsb inl_lsb least_step_mv} {
            lappend all($name) [dict get $sample $name]
            lappend figures "$name = [dict get $sample $name]"
        }
        lappend lines "$label: [join $figures {, }]"
        incr free [dict get $sample free]
    }
    lappend lines "samples free of missing codes: $free of [llength $paths]"
    lassign [mc::spread $all(i_frontend_ua)] least middle largest
    lappend lines [format "front-end current, uA: least %.1f, median %.1f, largest %.1f" $least $middle $largest]
    lassign [mc::spread $all(min_slope)] least middle largest
    lappend lines [format "least fine-signal gain: least %.3f, median %.3f, largest %.3f" $least $middle $largest]
    lassign [mc::spread $all(dnl_lsb)] least middle largest
    lappend lines [format "max |DNL|, LSB: median %.3f, worst %.3f" $middle $largest]
    lassign [mc::spread $all(inl_lsb)] least middle largest
    lappend lines [format "max |INL|, LSB: median %.3f, worst %.3f" $middle $largest]
    lassign [mc::spread $all(least_step_mv)] least middle largest
    lappend lines [format "least threshold step, mV: median %.2f, worst %.2f" $middle $least]
    return $lines
}

if {[info script] eq $::argv0} {
    set folder [lindex $argv 0]
    if {$folder eq "" || ![file isdirectory $folder]} {
        puts stderr "usage: mc_report.tcl FOLDER (the --out folder of the mismatch run)"
        exit 2
    }
    if {[catch {mc::report $folder} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
