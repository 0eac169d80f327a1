source [file join [file dirname [file normalize [info script]]] adc.tcl]

namespace eval params {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # block benches, longest first, with the .param values set for them
    variable benches {
        thresholds bench/thresholds.sp {}
        track_hold bench/track_hold.sp {lag_sweep 0}
        comparator bench/comparator.sp {}
        ring_tau bench/ring_tau.sp {}
        startup bench/startup.sp {}
    }

    # The two long benches run beside the three short ones in turn, so three
    # at a time take no longer than five.
    variable jobs 3

    # keys of the parameter file, each with its row count and its values a row
    variable keys {
        corner {1 1}
        hold_bandwidth_ghz {1 1}
        hold_edge_ps {1 1}
        hold_memory {1 1}
        pedestal {5 2}
        settle_tau_ns {16 2}
        comparator_noise_uv {1 1}
        decision_ps {1 1}
        decision_large_ps {1 1}
        wake_ns {1 1}
        offset {16 2}
        threshold {64 3}
        coarse {3 2}
        range {2 2}
    }
}

proc params::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc params::subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# deck text around the sign-off netlist
# The bench's own includes of listed cells are dropped, and any other include,
# or a cell defined again in the deck, stops the run.
proc params::deck {path cells settings} {
    set lines [split [slurp $path] \n]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set cell [string tolower [file rootname [file tail $name]]]
            if {![regexp {^(\.\./)?spice/[^/]+\.spice$} $name] || $cell ni $cells} {
                error "$path: '.include $name' is not a cell of the netlist"
            }
            continue
        }
        lappend kept $line
    }
    set body [join $kept \n]
    foreach name [subcircuits $body] {
        if {$name in $cells} {
            error "$path: defines $name, which the netlist holds"
        }
    }
    dict for {name value} $settings {
        set pattern "(?n)^\\.param $name=\\S+$"
        if {![regexp $pattern $body]} {
            error "$path: no '.param $name=' line to set"
        }
        set body [regsub $pattern $body ".param $name=$value"]
    }
    return [list [lindex $lines 0] $body]
}

proc params::launch {folder} {
    set script {cd "$1" && ngspice -b run.sp > run.log 2>&1; status=$?; times > cpu.txt; exit $status}
    set channel [open |[list sh -c $script sh $folder] r]
    fconfigure $channel -blocking 0
    return $channel
}

proc params::ended {name channel} {
    variable done
    read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [expr {[catch {close $channel} message] ? $message : ""}]
        set done [list $name $status]
    }
}

# user plus system time of the run's children, from the shell's times
proc params::cpu_seconds {path} {
    set lines [split [string trim [slurp $path]] \n]
    set total 0.0
    foreach word [lindex $lines 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $word -> minutes seconds]} {
            error "$path: unreadable time '$word'"
        }
        set total [expr {$total + 60 * $minutes + $seconds}]
    }
    return $total
}

proc params::figures {path} {
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} [slurp $path]] {
        dict set figures $name $value
    }
    return $figures
}

proc params::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc params::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no $name in it"
    }
    set value [dict get $figures $name]
    if {![finite $value]} {
        error "$path: '$value' for $name is not a number"
    }
    return $value
}

# every block bench at the corner, each in its own folder
proc params::simulate {dir header netlist} {
    variable root
    variable benches
    variable jobs
    variable done

    set cells [subcircuits [slurp $netlist]]
    set queue {}
    foreach {name path settings} $benches {
        lassign [deck [file join $root $path] $cells $settings] title body
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel "$title, model parameters"
        puts $channel ".include \"$header\""
        puts $channel ".include \"$netlist\""
        puts $channel $body
        close $channel
        lappend queue $name
    }

    set running 0
    set failed {}
    set results [dict create]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue name]
            set channel [launch [file join $dir $name]]
            fileevent $channel readable [list params::ended $name $channel]
            incr running
        }
        vwait params::done
        lassign $done name status
        incr running -1
        set folder [file join $dir $name]
        set log [file join $folder run.log]
        set text [slurp $log]
        if {$status ne ""} {
            lappend failed "$name: ngspice stopped ($status), see $log"
        } elseif {[regexp -line {^(Error|ERROR|Fatal).*$|^.*simulation\(s\) aborted.*$|^.*failed!.*$} $text problem]} {
            lappend failed "$name: $problem, see $log"
        } else {
            dict set results $name [dict create folder $folder log $log figures [figures $log] cpu [cpu_seconds [file join $folder cpu.txt]]]
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    return $results
}

# Alternating levels hold r (1 + s) of the step, where s is the pedestal's
# slope and r = (1 - m) / (1 + m) the share that the hold memory m leaves.
proc params::hold_memory {dc_gain pedestal} {
    set low {}
    set high {}
    foreach row $pedestal {
        lassign $row level value
        if {abs($level + 0.4) < 1e-9} {
            set low $value
        } elseif {abs($level - 0.4) < 1e-9} {
            set high $value
        }
    }
    if {$low eq "" || $high eq ""} {
        error "no pedestal at -0.4 V and +0.4 V"
    }
    set slope [expr {($high - $low) / 0.8}]
    set share [expr {$dc_gain / (1.0 + $slope)}]
    if {$share <= 0} {
        error "held gain $dc_gain with pedestal slope $slope leaves no share of the input"
    }
    expr {(1.0 - $share) / (1.0 + $share)}
}

# parameter file values from the block benches' logs and tables
proc params::collect {results} {
    foreach name {thresholds track_hold comparator ring_tau startup} {
        if {![dict exists $results $name]} {
            error "no $name run"
        }
        set log($name) [dict get $results $name log]
        set figures($name) [dict get $results $name figures]
        set folder($name) [dict get $results $name folder]
    }
    foreach {name figure want} {thresholds meas_failures 0 thresholds offset_search_errors 0 comparator decision_errors 0 ring_tau found 16 startup started 1} {
        set value [figure $figures($name) $figure $log($name)]
        if {$value != $want} {
            error "$log($name): $figure = $value, where $want is needed"
        }
    }

    lassign [adc::read_table [file join $folder(thresholds) crossings.txt] crossings] header crossings
    lassign [adc::read_table [file join $folder(thresholds) offsets.txt] offsets] header offsets
    lassign [adc::read_table [file join $folder(track_hold) pedestal.txt] pedestal] header pedestal
    foreach {table rows first} [list crossings $crossings 1 offsets $offsets 0 pedestal $pedestal 0] {
        set index $first
        foreach row $rows {
            if {[dict get $row index] != $index} {
                error "$table.txt: row [expr {$index - $first + 1}] has index [dict get $row index], where $index is due"
            }
            incr index
        }
    }
    if {[llength $crossings] != 63 || [llength $offsets] != 16 || [llength $pedestal] != 5} {
        error "[llength $crossings] crossings, [llength $offsets] offsets and [llength $pedestal] pedestal levels where 63, 16 and 5 are needed"
    }

    set values [dict create]
    dict set values hold_bandwidth_ghz [list [figure $figures(track_hold) bw_ghz $log(track_hold)]]
    dict set values hold_edge_ps [list [figure $figures(track_hold) hold_edge_ps $log(track_hold)]]
    set rows {}
    foreach row $pedestal {
        lappend rows [list [dict get $row vd] [dict get $row pedestal]]
    }
    dict set values pedestal $rows
    set dc_gain [figure $figures(track_hold) dc_gain $log(track_hold)]
    set memory [hold_memory $dc_gain $rows]
    dict set values hold_memory [list $memory]

    set rows {}
    for {set m 0} {$m < 16} {incr m} {
        lappend rows [list $m [figure $figures(ring_tau) tau_ns_$m $log(ring_tau)]]
    }
    dict set values settle_tau_ns $rows

    dict set values comparator_noise_uv [list [figure $figures(comparator) noise_uv_rms $log(comparator)]]
    dict set values decision_ps [list [figure $figures(comparator) t_decide_ps $log(comparator)]]
    dict set values decision_large_ps [list [figure $figures(comparator) t_decide_large_ps $log(comparator)]]
    dict set values wake_ns [list [figure $figures(startup) t_settle_ns $log(startup)]]

    dict set values offset [lmap row $offsets {list [expr {int([dict get $row index])}] [dict get $row vos]}]
    set rows [lmap row $crossings {list [expr {int([dict get $row index])}] [dict get $row crossing] [dict get $row slope]}]
    lappend rows [list 64 [expr {[figure $figures(thresholds) crossing64_mv $log(thresholds)] / 1e3}] [figure $figures(thresholds) slope64 $log(thresholds)]]
    dict set values threshold $rows
    dict set values coarse [lmap k {16 32 48} {list $k [expr {[figure $figures(thresholds) coarse$k $log(thresholds)] / 1e3}]}]
    dict set values range [lmap k {0 64} {list $k [expr {[figure $figures(thresholds) range$k $log(thresholds)] / 1e3}]}]
    return $values
}

proc params::number {key value} {
    if {![finite $value]} {
        error "$key: '$value' is not a number"
    }
    format %.8g $value
}

# Every key must be there with its row count, so a missing figure writes nothing.
proc params::write {path corner values} {
    variable keys
    dict set values corner [list $corner]
    set lines [list "niata-fold model parameters"]
    dict for {key shape} $keys {
        lassign $shape count words
        if {![dict exists $values $key]} {
            error "no $key for the parameter file"
        }
        set rows [dict get $values $key]
        if {[llength $rows] != $count} {
            error "[llength $rows] $key rows where $count are needed"
        }
        foreach row $rows {
            if {[llength $row] != $words} {
                error "$key row '$row' has [llength $row] words where $words are needed"
            }
            if {$key eq "corner"} {
                lappend lines "corner $row"
            } else {
                lappend lines [join [concat $key [lmap value $row {number $key $value}]] " "]
            }
        }
    }
    foreach key [dict keys $values] {
        if {![dict exists $keys $key]} {
            error "$key is not a key of the parameter file"
        }
    }
    lappend lines end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc params::load {path} {
    variable keys
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[lindex $lines 0] ne "niata-fold model parameters"} {
        error "$path:1: not a parameter file (first line is '[lindex $lines 0]')"
    }
    set values [dict create]
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$ended} {
            error "$path:$number: text after the end line"
        }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "end"} {
            set ended 1
            continue
        }
        set key [lindex $words 0]
        if {![dict exists $keys $key]} {
            error "$path:$number: unknown key '$key'"
        }
        lassign [dict get $keys $key] count width
        set row [lrange $words 1 end]
        if {[llength $row] != $width} {
            error "$path:$number: $key takes $width values, not [llength $row]"
        }
        if {$key ne "corner"} {
            foreach value $row {
                if {![finite $value]} {
                    error "$path:$number: '$value' is not a number"
                }
            }
        }
        dict lappend values $key $row
    }
    if {!$ended} {
        error "$path: truncated (no end line)"
    }
    dict for {key shape} $keys {
        set count [lindex $shape 0]
        if {![dict exists $values $key] || [llength [dict get $values $key]] != $count} {
            set found [expr {[dict exists $values $key] ? [llength [dict get $values $key]] : 0}]
            error "$path: $found $key rows where $count are needed"
        }
    }
    return $values
}

proc params::run {path} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set: this script runs as a sign-off command bench"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set results [simulate $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    dict for {name result} $results {
        puts [format "%s: %.1f s of CPU" $name [dict get $result cpu]]
    }
    set values [collect $results]
    write $path $::env(SIGNOFF_CORNER) $values
    load $path
    return $values
}

proc params::report {values} {
    foreach key {hold_bandwidth_ghz hold_edge_ps hold_memory comparator_noise_uv decision_ps decision_large_ps wake_ns} {
        puts "$key = [format %.6g [lindex [dict get $values $key] 0 0]]"
    }
    set slowest 0.0
    foreach row [dict get $values settle_tau_ns] {
        set slowest [expr {max($slowest, [lindex $row 1])}]
    }
    puts "settle_tau_max_ns = [format %.6g $slowest]"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_params.tcl OUTFILE (a sign-off command bench)"
        exit 2
    }
    set start [clock milliseconds]
    if {[catch {params::report [params::run [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
    puts [format "parameter command: %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
}
