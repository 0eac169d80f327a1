set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    puts stderr "usage: mc_report.tcl FOLDER (the --out folder of the mismatch run)"
    exit 2
}

proc runs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[runs $path]
        } elseif {[file tail $path] eq "post.log" && [string match *sample* [file tail [file dirname $path]]]} {
            lappend found $path
        }
    }
    return $found
}

set logs [lsort -dictionary [runs $folder]]
if {[llength $logs] == 0} {
    puts stderr "$folder: no sample was run"
    exit 1
}
set free 0
foreach log $logs {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set sample [file tail [file dirname $log]]
    if {![regexp -line {^thresholds, mV of vd: (.*)$} $text -> values]
        || ![regexp -line {^no_missing = (\d+)$} $text -> good]} {
        puts stderr "$log: no thresholds in it"
        exit 1
    }
    puts "$sample: $values"
    incr free $good
}
puts "samples free of missing codes: $free of [llength $logs]"
