set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]

lassign $argv deck segments total mode
if {$mode eq "" || ![string is integer -strict $segments] || ![string is integer -strict $total] || $segments < 1} {
    puts stderr "usage: segments.tcl DECK SEGMENTS SAMPLES typ|conv"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: this script runs as a sign-off command bench"
        exit 2
    }
}
set dir $env(SIGNOFF_DIR)
set root [pwd]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# deck text with the project's includes read in, since the segments run outside the sign-off deck reader
proc expand {path} {
    global root
    set folder [file dirname $path]
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [expand [file normalize [file join $folder $name]]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# one deck a segment
set text [expand [file normalize $deck]]
set title [lindex [split $text \n] 0]
set body [join [lrange [split $text \n] 1 end] \n]
if {![regexp {\.param first_index=\S+ count=\S+} $body] || ![regexp {(?n)^let count = \d+$} $body] || ![regexp {(?n)^tran (\S+) \S+$} $body -> step]} {
    error "$deck: no segment parameters (.param first_index count, let count, tran) to set"
}
if {![regexp {(?n)^\.param .*period=(\d+)n} $body -> period] || ![regexp {(?n)^let first = (\d+)n$} $body -> first]} {
    error "$deck: no period or first sample time"
}

set size [expr {($total + $segments - 1) / $segments}]
set jobs {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set start [expr {$segment * $size}]
    set count [expr {min($size, $total - $start)}]
    if {$count <= 0} {
        break
    }
    set stop [expr {$first + ($count + 2.6) * $period + 5}]
    set local [regsub {\.param first_index=\S+ count=\S+} $body ".param first_index=$start count=$count"]
    set local [regsub {(?n)^let count = \d+$} $local "let count = $count"]
    set local [regsub {(?n)^tran \S+ \S+$} $local "tran $step ${stop}n"]
    set folder [file join $dir segment$segment]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "$title, samples $start to [expr {$start + $count - 1}]"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel $local
    close $channel
    lappend jobs [list $segment $start $folder [exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1 & echo \$!"]]
}

# wait for every segment, each on one thread
set failed {}
foreach job $jobs {
    lassign $job segment start folder pid
    while {[file isdirectory /proc/$pid]} {
        after 2000
    }
    set log [slurp [file join $folder run.log]]
    if {[regexp -line {^(Error|ERROR|Fatal).*$|^.*simulation\(s\) aborted.*$|^.*failed!.*$} $log problem]} {
        lappend failed "segment $segment: $problem"
    }
}
if {[llength $failed]} {
    puts stderr [join $failed \n]
    exit 1
}

# one sample file of all segments, in sample order
set rows {}
set header {}
foreach job $jobs {
    lassign $job segment start folder
    lassign [adc::read_table [file join $folder samples.txt] samples {vdd}] header part
    foreach row $part {
        dict set row index [expr {[dict get $row index] + $start}]
        lappend rows $row
    }
}
set columns {index t_sample vd t_out d0 d1 d2 d3 d4 d5 ovr}
set channel [open [file join $dir samples.txt] w]
puts $channel "niata-fold samples"
puts $channel "vdd [dict get $header vdd]"
puts $channel "count [llength $rows]"
puts $channel "columns $columns"
foreach row $rows {
    puts $channel [join [lmap name $columns {dict get $row $name}] " "]
}
puts $channel end
close $channel

exec tclsh [file join $here measure.tcl] $mode >@ stdout
