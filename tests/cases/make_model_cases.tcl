set here [file dirname [file normalize [info script]]]
set lsb 0.0125

proc write {name lines} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel [join $lines \n]
    close $channel
}

# ideal thresholds; options scale the crossings, offset every comparator
# alike, or change one other figure
proc parameters {args} {
    global lsb
    set options [dict merge {scale 1.0 slope 2.0 offset 0 noise 0 memory 0 settle 0.001 pedestal 0} $args]
    dict with options {}
    set lines [list "niata-fold model parameters" "corner ideal" "hold_bandwidth_ghz 1.52" "hold_edge_ps 290" \
                   "hold_memory $memory"]
    foreach level {-0.4 -0.2 0 0.2 0.4} {
        lappend lines "pedestal $level [expr {$pedestal == 0 ? 0 : $pedestal * $level}]"
    }
    for {set m 0} {$m < 16} {incr m} {
        lappend lines "settle_tau_ns $m $settle"
    }
    lappend lines "comparator_noise_uv $noise" "decision_ps 639" "decision_large_ps 322" "wake_ns 66"
    for {set m 0} {$m < 16} {incr m} {
        lappend lines "offset $m $offset"
    }
    for {set k 1} {$k <= 64} {incr k} {
        lappend lines [format "threshold %d %.6f %s" $k [expr {$scale * ($k - 32) * $lsb}] $slope]
    }
    foreach k {16 32 48} {
        lappend lines [format "coarse %d %.6f" $k [expr {$scale * ($k - 32) * $lsb}]]
    }
    foreach k {0 64} {
        lappend lines [format "range %d %.6f" $k [expr {$scale * ($k - 32) * $lsb}]]
    }
    lappend lines end
    return $lines
}

# points of time_ns, vd and pd, at 1.2 V of common mode
proc waveform {points {period 10} {first 5}} {
    set lines [list "niata-fold waveform" "period_ns $period" "first_edge_ns $first" "count [llength $points]" \
                   "columns time_ns vinp vinn pd"]
    foreach point $points {
        lassign $point time vd pd
        lappend lines [format "%.9g %.9g %.9g %d" $time [expr {1.2 + $vd / 2}] [expr {1.2 - $vd / 2}] $pd]
    }
    lappend lines end
    return $lines
}

# a copy with one word of a row replaced
proc garble {lines line position word} {
    set words [split [lindex $lines $line] " "]
    lset words $position $word
    lreplace $lines $line $line [join $words " "]
}

# parameter files
set ideal [parameters]
write ideal_params.txt $ideal
write model_params_reference_doubled.txt [parameters scale 2.0]
write model_params_offset_slope2.txt [parameters offset 0.015]
write model_params_offset_slope4.txt [parameters offset 0.015 slope 4.0]
write model_params_noisy.txt [parameters noise 6000]
write model_params_pedestal.txt [parameters pedestal 0.125]
write model_params_memory.txt [parameters memory 0.25]
write model_params_settle.txt [parameters settle 2.076]
write model_params_garbled.txt [garble $ideal 30 2 0.0O1]
write model_params_truncated.txt [lrange $ideal 0 59]
write model_params_missing_key.txt [lsearch -all -inline -not $ideal "wake_ns *"]
write model_params_duplicate_key.txt [linsert $ideal 50 "threshold 5 -0.337500 2.0"]

# Ramp over full scale at 1 LSB in 4 samples, after 20 samples below it. The
# samples fall 1/8, 3/8, 5/8 and 7/8 LSB above a threshold.
set start [expr {-0.4 - 1.875 * $lsb}]
set stop [expr {0.4 + 1.875 * $lsb}]
write model_ramp.txt [waveform [list [list 0 $start 0] [list 205 $start 0] [list 2915 $stop 0] [list 2975 $stop 0]]]

# DC at code 40.5, and 0.1 LSB below threshold 41 for the noise
set dc [waveform [list [list 0 [expr {8.5 * $lsb}] 0] [list 300 [expr {8.5 * $lsb}] 0]]]
write model_dc.txt $dc
write model_dc_near.txt [waveform [list [list 0 [expr {8.9 * $lsb}] 0] [list 300 [expr {8.9 * $lsb}] 0]]]
write model_waveform_garbled.txt [garble $dc 6 1 1.2x5]
write model_waveform_truncated.txt [lrange $dc 0 5]

# code 40.5 with pd released at 47 ns in a high phase of clk, set at 147 ns in
# another, and released at 263 ns in a low one
set level [expr {8.5 * $lsb}]
write model_pd.txt [waveform [list [list 0 $level 1] [list 47 $level 0] [list 147 $level 1] [list 263 $level 0] \
                                   [list 450 $level 0]]]

# 1 LSB in 100 ps from 1 ns before each rising edge to 1 ns after it,
# crossing code 40.5 at the edge
set points [list [list 0 [expr {-1.5 * $lsb}] 0]]
for {set edge 5} {$edge < 300} {incr edge 10} {
    lappend points [list [expr {$edge - 1}] [expr {-1.5 * $lsb}] 0] [list [expr {$edge + 1}] [expr {18.5 * $lsb}] 0]
}
write model_steep.txt [waveform $points]

# At 500 MS/s a comparator has 1 ns to decide: 3 uV below threshold 41 it
# needs 1039 ps and keeps its decision from code 41.5, 7 uV below it needs 980 ps.
foreach {name below} {model_stale.txt 3e-6 model_decided.txt 7e-6} {
    set near [expr {9 * $lsb - $below}]
    write $name [waveform [list [list 0 [expr {9.5 * $lsb}] 0] [list 100 [expr {9.5 * $lsb}] 0] \
                               [list 100.01 $near 0] [list 160 $near 0]] 2 1]
}

# codes 50.5 and 20.5 in turn, each starting 3 ns before its rising edge
set points [list [list 0 [expr {18.5 * $lsb}] 0]]
set high 1
for {set edge 15} {$edge < 300} {incr edge 10} {
    set from [expr {$high ? 18.5 : -11.5}]
    set high [expr {!$high}]
    lappend points [list [expr {$edge - 3.01}] [expr {$from * $lsb}] 0] [list [expr {$edge - 3}] [expr {($high ? 18.5 : -11.5) * $lsb}] 0]
}
lappend points [list 300 [lindex $points end 1] 0]
write model_alternate.txt [waveform $points]

# Encoder bench levels, mid-code from 12 LSB below full scale to 12 above, six
# clocks each after ten at the first level. Each level starts 3 ns before its
# first rising edge, in the track phase.
set points [list [list 0 [expr {-43.5 * $lsb}] 0]]
set edge 105
for {set level -12} {$level <= 75} {incr level} {
    set vd [expr {($level - 31.5) * $lsb}]
    if {$level > -12} {
        lappend points [list [expr {$edge - 3.01}] [lindex $points end 1] 0] [list [expr {$edge - 3}] $vd 0]
    }
    incr edge 60
}
lappend points [list [expr {$edge + 25}] [lindex $points end 1] 0]
set levels [waveform $points]
write encoder_levels.txt $levels
write encoder_levels_garbled.txt [garble $levels 40 2 1.18y]
write encoder_levels_truncated.txt [lrange $levels 0 120]
