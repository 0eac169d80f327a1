set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]
source [file join $here segments.tcl]

# One waveform file drives the model and the transistor converter. It
# starts with pd high for the first clock, then leading samples that cover the
# model's wake-up and the encoder's masked captures, then the record.
namespace eval record {
    variable here [file dirname [file normalize [info script]]]
    variable leading 16
    variable period 10.0
    variable first_edge 5.0
    variable common 1.2
    variable release 12.0
}

# the run's mismatch seed, which a corner run without mismatch leaves empty
proc record::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) != 0} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

proc record::row {time vd pd} {
    variable common
    list $time [expr {$common + $vd / 2}] [expr {$common - $vd / 2}] $pd
}

# DC levels, one a sample, each starting 1.2 ns after the edge that samples
# the one before, as in the conversion bench
proc record::levels {levels} {
    variable leading
    variable period
    variable first_edge
    variable release
    set all [concat [lrepeat $leading [lindex $levels 0]] $levels]
    set previous [lindex $all 0]
    set rows [list [row 0 $previous 1] [row $release $previous 1] [row [expr {$release + 0.1}] $previous 0]]
    set edge $first_edge
    foreach level [lrange $all 1 end] {
        if {$level != $previous} {
            set change [expr {$edge + 1.2}]
            lappend rows [row $change $previous 0] [row [expr {$change + 0.1}] $level 0]
        }
        set previous $level
        set edge [expr {$edge + $period}]
    }
    # the last sample's code is read 2.6 periods after its edge
    lappend rows [row [expr {$edge + 3 * $period}] $previous 0]
    return $rows
}

# a sine of vd, amplitude in volts and frequency in Hz, sampled every step ns
proc record::tone {samples amplitude frequency step} {
    variable leading
    variable period
    variable first_edge
    variable release
    set end [expr {$first_edge + ($leading + $samples + 2) * $period}]
    set origin [expr {$first_edge + $leading * $period}]
    set rows {}
    set count [expr {int(ceil($end / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set vd [expr {$amplitude * sin(2 * acos(-1) * $frequency * ($time - $origin) * 1e-9)}]
        lappend rows [row $time $vd [expr {$time <= $release ? 1 : 0}]]
    }
    return $rows
}

proc record::write_waveform {path rows} {
    variable period
    variable first_edge
    set channel [open $path w]
    puts $channel "niata-fold waveform"
    puts $channel "period_ns [format %g $period]"
    puts $channel "first_edge_ns [format %g $first_edge]"
    puts $channel "count [llength $rows]"
    puts $channel "columns time_ns vinp vinn pd"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9g $value}] " "]
    }
    puts $channel end
    close $channel
}

# the same waveform as vd for the transistor decks
proc record::write_stimulus {path rows} {
    variable leading
    variable common
    set points {}
    foreach row $rows {
        lassign $row time vinp vinn
        if {abs(($vinp + $vinn) / 2 - $common) > 1e-6} {
            error "the waveform leaves the $common V common mode at $time ns"
        }
        lappend points "[format %.9g [expr {$time * 1e-9}]], [format %.9g [expr {$vinp - $vinn}]]"
    }
    set channel [open $path w]
    puts $channel ".param leading=$leading"
    puts $channel "bvd vd_src 0 v={pwl(time + shift,"
    puts $channel "+ [join $points ",\n+ "])}"
    close $channel
}

# model codes of the record's samples, in sample order
proc record::model {params waveform codes total seed} {
    variable here
    variable leading
    exec tclsh [file join $here model.tcl] $params $waveform $codes $seed >@ stdout 2>@ stderr
    lassign [adc::read_table $codes codes] header rows
    set result {}
    for {set index 0} {$index < $total} {incr index} {
        set row [lindex $rows [expr {$leading + $index}]]
        if {$row eq "" || int([dict get $row index]) != $leading + $index} {
            error "$codes: the model wrote no code for sample $index"
        }
        lappend result [dict create index $index vd [dict get $row vd] code [expr {int([dict get $row code])}]]
    }
    return $result
}

# transistor codes of the record's samples, in parallel segments
proc record::transistors {segments total} {
    variable here
    segments::run [file join $here .. bench record.sp] $segments $total
    set path [file join $::env(SIGNOFF_DIR) samples.txt]
    lassign [adc::read_table $path samples {vdd}] header rows
    if {[llength $rows] != $total} {
        error "$path: [llength $rows] samples where $total are needed"
    }
    set vdd [dict get $header vdd]
    lmap row $rows {
        dict create index [expr {int([dict get $row index])}] vd [dict get $row vd] code [adc::code $row $vdd]
    }
}

# parameter file at this corner, from the block benches
proc record::parameters {} {
    variable here
    set params [file join $::env(SIGNOFF_DIR) params.txt]
    exec tclsh [file join $here model_params.tcl] $params >@ stdout 2>@ stderr
    return $params
}

# the converter's thresholds as the model takes them from its parameter file
proc record::thresholds {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set crossings [dict create]
    set offsets [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            threshold {
                lassign $words key k crossing slope
                dict set crossings $k [list $crossing $slope]
            }
            offset {
                lassign $words key m vos
                dict set offsets $m $vos
            }
        }
    }
    set crossing_list {}
    set slope_list {}
    for {set k 1} {$k <= 63} {incr k} {
        if {![dict exists $crossings $k]} {
            error "$path: no threshold $k"
        }
        lassign [dict get $crossings $k] crossing slope
        lappend crossing_list $crossing
        lappend slope_list $slope
    }
    set offset_list {}
    for {set m 0} {$m < 16} {incr m} {
        if {![dict exists $offsets $m]} {
            error "$path: no offset $m"
        }
        lappend offset_list [dict get $offsets $m]
    }
    adc::thresholds $crossing_list $slope_list $offset_list
}
