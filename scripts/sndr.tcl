set here [file dirname [file normalize [info script]]]
source [file join $here model_params.tcl]
source [file join $here fft.tcl]
source [file join $here model.tcl]

namespace eval sndr {
    # 503 cycles in 1024 samples at 100 MS/s, 49.12 MHz, -0.2 dBFS
    variable samples 1024
    variable cycles 503
    variable period_ns 10.0
    variable first_edge_ns 5.0
    variable amplitude 0.39
    variable common_mode 1.2
    variable step_ns 0.25

    # Codes dropped at the start, with pd low from time 0. The bias wake
    # (wake_ns), the encoder's three masked captures and the two clocks of
    # latency all fall within them, and the host discards 20 after pd falls.
    variable leading 32
}

# CPU seconds of this process and of the children it has waited for
proc sndr::cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    dict create self [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}] \
        children [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc sndr::input {t_ns} {
    variable samples
    variable cycles
    variable period_ns
    variable amplitude
    set pi [expr {acos(-1)}]
    expr {$amplitude * sin(2.0 * $pi * $cycles * $t_ns / ($samples * $period_ns))}
}

# the tone as a waveform file, from time 0 to one clock past the last code's read
proc sndr::write_waveform {path} {
    variable samples
    variable period_ns
    variable first_edge_ns
    variable common_mode
    variable step_ns
    variable leading
    set last [expr {$leading + $samples - 1}]
    set end_ns [expr {$first_edge_ns + ($last + 3) * $period_ns}]
    set count [expr {int(round($end_ns / $step_ns)) + 1}]
    set channel [open $path w]
    puts $channel "niata-fold waveform"
    puts $channel "period_ns $period_ns"
    puts $channel "first_edge_ns $first_edge_ns"
    puts $channel "count $count"
    puts $channel "columns time_ns vinp vinn pd"
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * $step_ns}]
        set vd [input $t]
        puts $channel [format "%.4f %.7f %.7f 0" $t [expr {$common_mode + $vd / 2}] [expr {$common_mode - $vd / 2}]]
    }
    puts $channel end
    close $channel
    return $count
}

proc sndr::run {} {
    variable samples
    variable cycles
    variable period_ns
    variable leading
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set: this script runs as a sign-off command bench"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }

    # model parameters from the block benches at this corner
    set start [clock milliseconds]
    set params [file join $dir params.txt]
    set values [params::run $params]
    params::report $values
    set wake [lindex [dict get $values wake_ns] 0 0]
    if {$wake + 5 * $period_ns > $leading * $period_ns} {
        error "the bias wake of $wake ns and the encoder's five clocks outlast the $leading leading samples"
    }
    puts [format "parameter command: %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    # model run
    set waveform [file join $dir waveform.txt]
    set codes [file join $dir codes.txt]
    set points [write_waveform $waveform]
    set before [cpu]
    set count [model::run $params $waveform $codes $seed]
    set after [cpu]
    puts [format "model: %d codes from %d points, seed %s, %.1f s of CPU" $count $points $seed \
              [expr {[dict get $after children] - [dict get $before children]}]]

    # the kept record must be the tone that was written
    lassign [fft::read_codes $codes $leading $samples] record rows
    foreach row $rows {
        set t_ns [expr {[dict get $row t_sample] * 1e9}]
        if {abs([dict get $row vd] - [input $t_ns]) > 1e-5} {
            error "$codes: row [dict get $row index] has vd [dict get $row vd] at $t_ns ns, where the tone is [input $t_ns]"
        }
    }

    set result [fft::sndr $record $cycles]

    # about mid-scale, so that bin 0 shows the offset
    set centred [lmap code $record {expr {$code - 31.5}}]
    fft::write_spectrum [file join $dir spectrum.txt] [fft::spectrum $centred 32.0 [expr {1e9 / $period_ns}]]
    puts [format "largest spur in bin %d of %d" [dict get $result spur_bin] [expr {$samples / 2}]]
    puts [format "sndr_db = %.3f" [dict get $result sndr_db]]
    puts [format "sfdr_db = %.3f" [dict get $result sfdr_db]]
    puts [format "enob = %.4f" [dict get $result enob]]
    puts "noise_estimate = 1"
    puts "The comparator noise of [lindex [dict get $values comparator_noise_uv] 0 0] uV rms is an estimate from .noise, not a transient noise run."
    set total [cpu]
    puts [format "sndr bench: %.1f s of CPU, %.1f s in all" [expr {[dict get $total self] + [dict get $total children]}] \
              [expr {([clock milliseconds] - $start) / 1e3}]]
}

if {[info script] eq $::argv0} {
    if {[catch {sndr::run} message]} {
        puts stderr $message
        exit 1
    }
}
