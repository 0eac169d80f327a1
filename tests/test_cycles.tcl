set cycles [file join $here .. bench read_cycles.inc]

# Waveforms at 1.8 V with 100 ps edges, times in ns at the start of each edge,
# so every vdd/2 crossing lies 50 ps later. clk falls at 7 ns + 10k and rises
# 5 ns later, latch follows it by 0.4 ns, and track rises and falls at the
# times of its pairs. Every done input rises its delay after latch in every
# cycle (or never), done20 only in the cycles of its list, and all fall 0.2 ns
# after latch.
proc edges {pairs} {
    set points {0 0}
    foreach {up down} $pairs {
        lappend points ${up}n 0 [expr {$up + 0.1}]n 1.8 ${down}n 1.8 [expr {$down + 0.1}]n 0
    }
    return "pwl($points)"
}

proc cycles_case {args} {
    set options [dict merge {
        delays {} done20 {7 27 47 67} timeouts {35n 55n} normal 45n
        track {38.8 42.3 58.8 62.3 68.6 72.3}
    } $args]
    set delays [lrepeat 21 0.6]
    foreach {index delay} [dict get $options delays] {
        lset delays $index $delay
    }

    set track {}
    foreach fall {7 17 27 47} {
        lappend track [expr {$fall + 1.6}] [expr {$fall + 5.3}]
    }
    lappend track {*}[dict get $options track]
    set track [lsort -real -stride 2 $track]

    set deck [list "read_cycles on drawn waveforms"]
    lappend deck "vclk clk 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)"
    lappend deck "vlatch latch 0 pulse(0 1.8 7.4n 100p 100p 4.9n 10n)"
    for {set k 0} {$k < 20} {incr k} {
        set delay [lindex $delays $k]
        if {$delay eq "never"} {
            lappend deck "vdone$k done$k 0 0"
        } else {
            lappend deck "vdone$k done$k 0 pulse(0 1.8 [expr {7.4 + $delay}]n 100p 100p [expr {5.1 - $delay}]n 10n)"
        }
    }
    set pairs {}
    foreach fall [dict get $options done20] {
        lappend pairs [expr {$fall + 0.4 + [lindex $delays 20]}] [expr {$fall + 5.6}]
    }
    lappend deck "vdone20 done20 0 [edges $pairs]"
    lappend deck "vtrack track 0 [edges $track]"
    lappend deck ".control" "set num_threads=1" "tran 10p 80n" "let vh = 0.9"
    lappend deck "let normal = [dict get $options normal]"
    if {[llength [dict get $options timeouts]]} {
        lappend deck "compose timeouts values [dict get $options timeouts]"
    }
    lappend deck ".include [file normalize $::cycles]" ".endc" ".end"

    set folder [file join [pwd] build test_cycles]
    file mkdir $folder
    set path [file join $folder case[incr ::cycle_cases].sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    return $output
}
set cycle_cases 0

proc figure_of {name output} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# known answers
check "timeout track width and delay" {
    set output [cycles_case]
    list [near [figure_of timeout_track_ns $output] 3.5 0.01] [near [figure_of timeout_ns $output] 1.8 0.01]
} "ok ok"
check "decision time from latch to the last done" {
    near [figure_of t_done_ps [cycles_case delays {20 0.9}]] 900 5
} "ok"

# the worst cycle in either order
check "narrower track after the first timeout" {
    set output [cycles_case track {39.3 42.3 58.8 62.3 68.6 72.3}]
    list [near [figure_of timeout_track_ns $output] 3.0 0.01] [near [figure_of timeout_ns $output] 2.3 0.01]
} "ok ok"
check "narrower track after the second timeout" {
    set output [cycles_case track {38.8 42.3 59.3 62.3 68.6 72.3}]
    list [near [figure_of timeout_track_ns $output] 3.0 0.01] [near [figure_of timeout_ns $output] 2.3 0.01]
} "ok ok"
check "last done first in the list" {
    near [figure_of t_done_ps [cycles_case delays {0 0.95 20 0.7}]] 950 5
} "ok"
check "last done last in the list" {
    near [figure_of t_done_ps [cycles_case delays {0 0.7 20 0.95}]] 950 5
} "ok"

# missing or wrong edges
check "track that stays low through the timeout cycle" {
    set output [cycles_case track {38.8 42.3 68.6 72.3}]
    list [figure_of timeout_track_ns $output] [regexp {track does not rise between the falling clk} $output]
} "{no timeout_track_ns} 1"
check "track that never falls again" {
    set output [cycles_case track {38.8 42.3 58.8 90}]
    list [figure_of timeout_track_ns $output] [regexp {track does not fall after its rise} $output]
} "{no timeout_track_ns} 1"
check "done20 rising in a timeout cycle" {
    set output [cycles_case done20 {7 27 47 57 67}]
    list [figure_of timeout_track_ns $output] [regexp {done20 rises in the cycle} $output]
} "{no timeout_track_ns} 1"
check "done input that misses the normal cycle" {
    set output [cycles_case delays {5 never}]
    list [figure_of t_done_ps $output] [regexp {done5 does not rise while latch is high} $output]
} "{no t_done_ps} 1"
check "normal cycle beyond the run" {
    set output [cycles_case normal 95n]
    list [figure_of t_done_ps $output] [regexp {no rising latch after} $output]
} "{no t_done_ps} 1"
check "timeout cycle beyond the run" {
    set output [cycles_case timeouts {35n 95n}]
    list [figure_of timeout_track_ns $output] [regexp {no falling clk after} $output]
} "{no timeout_track_ns} 1"
check "no timeout cycle given" {
    figure_of timeout_track_ns [cycles_case timeouts {}]
} "no timeout_track_ns"
