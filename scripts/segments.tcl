set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]

namespace eval segments {
    variable here [file dirname [file normalize [info script]]]
}

proc segments::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# deck text with the project's includes read in, since the segments run outside the sign-off deck reader
proc segments::expand {path} {
    set root [pwd]
    set folder [file dirname $path]
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string map [list {$ROOT} $root {$SIGNOFF_DIR} $::env(SIGNOFF_DIR)] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines [expand [file normalize [file join $folder $name]]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# deck text with each .param that the sign-off sets for this run (--at, as
# SIGNOFF_NAME) replaced by its value, except the names in skip
proc segments::overrides {text skip} {
    foreach line [regexp -all -inline -line {^\.param .*$} $text] {
        foreach {match name} [regexp -all -inline {(\w+)=\S+} $line] {
            set key SIGNOFF_[string toupper $name]
            if {$name ni $skip && [info exists ::env($key)]} {
                set text [regsub -line "^(\\.param .*\\m$name)=\\S+" $text "\\1=$::env($key)"]
            }
        }
    }
    return $text
}

# Runs samples 0 to total - 1 of a whole-converter deck as parallel
# segments, each after its own settling clocks, and leaves samples.txt (and
# track.txt and dynamic.txt where the deck writes them) for all of them in
# $SIGNOFF_DIR.
proc segments::run {deck segments total} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: this script runs as a sign-off command bench"
        }
    }
    set dir $::env(SIGNOFF_DIR)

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

    # parameters set for this run (signoff's --at), other than the segment's own
    set body [overrides $body {first_index count}]

    # A circuit that the deck's control block loads with `source NAME.sp`
    # (the front end alone, for DC values) is written beside each segment's
    # deck with the same models, cells and parameters.
    set companions {}
    foreach {match name} [regexp -all -inline -line {^source\s+(\S+\.sp)\s*$} $body] {
        set path [file join [file dirname [file normalize $deck]] $name]
        if {![file exists $path]} {
            error "$deck: the control block sources $name, which is not in [file dirname $path]"
        }
        lappend companions $name [overrides [expand $path] {}]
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
        puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
        puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
        puts $channel $local
        close $channel
        foreach {name text} $companions {
            set channel [open [file join $folder $name] w]
            puts $channel [lindex [split $text \n] 0]
            puts $channel ".include \"$::env(SIGNOFF_HEADER)\""
            puts $channel ".include \"$::env(SIGNOFF_NETLIST)\""
            puts $channel [join [lrange [split $text \n] 1 end] \n]
            close $channel
        }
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
        } elseif {![file exists [file join $folder samples.txt]]} {
            lappend failed "segment $segment: ngspice ended without writing samples.txt (killed or crashed), see [file join $folder run.log]"
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }

    merge $jobs samples samples.txt
    foreach {kind name} {track track.txt dynamic dynamic.txt} {
        foreach job $jobs {
            if {[file exists [file join [lindex $job 2] $name]]} {
                merge $jobs $kind $name
                break
            }
        }
    }
}

# one file of each kind for all segments, in sample order
# A header value that differs between segments is taken at its least
# (the narrowest track phase), except the supply, which is the first, and
# the front-end copy's mismatch at DC, which is the largest. A segment may
# hold no pair samples, so the columns come from the first segment with rows.
proc segments::merge {jobs kind name} {
    set dir $::env(SIGNOFF_DIR)
    set rows {}
    set header {}
    set columns {}
    foreach job $jobs {
        lassign $job segment start folder
        set path [file join $folder $name]
        lassign [adc::read_table $path $kind] part_header part
        foreach row $part {
            dict set row index [expr {int([dict get $row index]) + $start}]
            lappend rows $row
        }
        if {$columns eq "" && [llength $part]} {
            set columns [dict keys [lindex $part 0]]
        }
        if {$header eq ""} {
            set header $part_header
        }
        dict for {key value} $part_header {
            if {![dict exists $header $key]} {
                error "$path: $key is not in the first segment's header"
            } elseif {$key eq "static_mv"} {
                dict set header $key [expr {max($value, [dict get $header $key])}]
            } elseif {$key ne "vdd" && $value < [dict get $header $key]} {
                dict set header $key $value
            }
        }
    }
    dict set header count [llength $rows]
    set channel [open [file join $dir $name] w]
    puts $channel "niata-fold $kind"
    dict for {key value} $header {
        puts $channel "$key $value"
    }
    puts $channel "columns $columns"
    foreach row $rows {
        puts $channel [join [lmap column $columns {dict get $row $column}] " "]
    }
    puts $channel end
    close $channel
}

if {[info script] eq $::argv0} {
    lassign $argv deck segments total mode
    if {$mode eq "" || ![string is integer -strict $segments] || ![string is integer -strict $total] || $segments < 1} {
        puts stderr "usage: segments.tcl DECK SEGMENTS SAMPLES typ|conv"
        exit 2
    }
    if {[catch {segments::run $deck $segments $total} message]} {
        puts stderr $message
        exit 1
    }
    exec tclsh [file join $segments::here measure.tcl] $mode >@ stdout
}
