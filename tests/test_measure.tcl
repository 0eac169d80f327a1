source [file join $here .. scripts adc.tcl]
set cases [file join $here cases]

proc ramp {{shift {}}} {
    set table {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend table [expr {($k - 32) * 0.0125}]
    }
    foreach {index amount} $shift {
        lset table $index [expr {[lindex $table $index] + $amount * 0.0125}]
    }
    return $table
}

proc widths {changes} {
    set steps [lrepeat 62 1.0]
    foreach {code amount} $changes {
        lset steps [expr {$code - 1}] [expr {1.0 + $amount}]
    }
    set table [list -0.3875]
    foreach step $steps {
        lappend table [expr {[lindex $table end] + $step * 0.0125}]
    }
    return $table
}

# table files
check "good samples read" {
    lassign [adc::read_table $cases/samples_good.txt samples {vdd}] header rows
    list [dict get $header vdd] [llength $rows]
} "1.8 4"
check "missing file fails" {adc::read_table $cases/no_such_file.txt samples} "error: *no_such_file.txt: no such file"
check "truncated file fails" {adc::read_table $cases/samples_truncated.txt samples} "error: *samples_truncated.txt: truncated*"
check "garbled value fails" {adc::read_table $cases/samples_garbled.txt samples} "error: *samples_garbled.txt:7: '0.01X0' is not a number"
check "short file fails" {adc::read_table $cases/samples_short.txt samples} "error: *samples_short.txt: 4 rows, but the header promises 5"
check "wrong kind fails" {adc::read_table $cases/samples_good.txt offsets} "error: *not a offsets file*"
check "truncated offsets fail" {adc::read_table $cases/offsets_truncated.txt offsets} "error: *truncated*"

# codes and conversion errors
check "codes of good samples" {
    lassign [adc::read_table $cases/samples_good.txt samples {vdd}] header rows
    lmap row $rows {adc::code $row 1.8}
} "0 32 33 63"
check "good samples have no error" {
    lassign [adc::read_table $cases/samples_good.txt samples {vdd}] header rows
    llength [adc::code_errors $rows 1.8]
} 0
check "ideal code on both sides of zero" {list [adc::ideal_code -0.0001] [adc::ideal_code 0.0001] [adc::ideal_code 0.0126]} "31 32 33"
check "ideal code clamps" {list [adc::ideal_code -0.8] [adc::ideal_code 0.8]} "0 63"
check "two codes off is an error, one is not" {
    set row [dict create index 0 vd 0.0001 d0 0 d1 1.8 d2 0 d3 0 d4 0 d5 1.8 ovr 0]
    set near [dict replace $row d1 0 d0 1.8]
    list [llength [adc::code_errors [list $row] 1.8]] [llength [adc::code_errors [list $near] 1.8]]
} "1 0"
check "ovr missing beyond full scale is an error" {
    set row [dict create index 0 vd 0.45 d0 1.8 d1 1.8 d2 1.8 d3 1.8 d4 1.8 d5 1.8 ovr 0]
    llength [adc::code_errors [list $row] 1.8]
} 1
check "ovr inside full scale is an error" {
    set row [dict create index 0 vd -0.2 d0 0 d1 0 d2 0 d3 1 d4 0 d5 0 ovr 1.8]
    llength [adc::code_errors [list $row] 1.8]
} 1
check "a voltage is not a code" {adc::missing_codes [ramp]} "error: *is not a code"
check "missing codes of a partial set" {
    set found {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code != 5 && $code != 40} {lappend found $code $code}
    }
    adc::missing_codes $found
} "5 40"

# linearity
check "ideal table" {
    set result [adc::linearity [ramp]]
    list [dict get $result missing] [near [dict get $result dnl] 0 1e-9] [near [dict get $result inl] 0 1e-9]
} "0 ok ok"
check "threshold moved up half an LSB" {
    set result [adc::linearity [ramp {20 0.5}]]
    list [near [expr {abs([dict get $result dnl])}] 0.5 1e-6] [near [dict get $result inl] 0.5 1e-6]
} "ok ok"
check "threshold moved down 0.3 LSB" {
    set result [adc::linearity [ramp {20 -0.3}]]
    list [near [expr {abs([dict get $result dnl])}] 0.3 1e-6] [near [dict get $result inl] -0.3 1e-6]
} "ok ok"
check "worst DNL taken either way round" {
    set one [adc::linearity [widths {10 0.6 40 -0.4 50 -0.2}]]
    set two [adc::linearity [widths {10 -0.4 40 0.6 50 -0.2}]]
    list [near [dict get $one dnl] 0.6 1e-6] [near [dict get $two dnl] 0.6 1e-6] [dict get $one worst_code] [dict get $two worst_code]
} "ok ok 10 40"
check "worst DNL keeps its sign" {
    set result [adc::linearity [widths {10 -0.6 40 0.4 50 0.2}]]
    list [near [dict get $result dnl] -0.6 1e-6] [dict get $result worst_code]
} "ok 10"
check "DNL against the average step" {
    set result [adc::linearity [lmap value [ramp] {expr {$value * 2.0}}]]
    list [near [dict get $result dnl] 0 1e-9] [near [dict get $result step] 0.025 1e-12]
} "ok ok"
check "collapsed code is missing" {
    dict get [adc::linearity [ramp {30 1.0}]] missing
} 1
check "reversed table fails" {
    set result [adc::linearity [lreverse [ramp]]]
    list [dict get $result missing] [expr {abs([dict get $result dnl]) > 1.5}]
} "62 1"
check "short table fails" {adc::linearity [lrange [ramp] 1 end]} "error: 62 thresholds where 63 are needed"

# offsets referred through the fine signal's slope
check "offset over a positive slope raises the threshold" {
    set offsets [lreplace [lrepeat 16 0.0] 1 1 0.004]
    set slopes [lrepeat 63 2.0]
    set found [adc::thresholds [ramp] $slopes $offsets]
    list [near [expr {[lindex $found 0] - [lindex [ramp] 0]}] 0.002 1e-9] [near [expr {[lindex $found 16] - [lindex [ramp] 16]}] 0.002 1e-9] [near [lindex $found 1] [lindex [ramp] 1] 1e-12]
} "ok ok ok"
check "offset over a negative slope lowers it" {
    set offsets [lreplace [lrepeat 16 0.0] 3 3 0.004]
    set found [adc::thresholds [ramp] [lrepeat 63 -4.0] $offsets]
    near [expr {[lindex $found 2] - [lindex [ramp] 2]}] -0.001 1e-9
} "ok"
check "missing offsets fail" {adc::thresholds [ramp] [lrepeat 63 1.0] [lrepeat 15 0.0]} "error: *16 are needed"

# wake-up
proc wake_rows {codes} {
    set rows {}
    set n 0
    foreach code $codes {
        set row [dict create index $n t_out [expr {100e-9 + $n * 10e-9}] ovr 0]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set row d$bit [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
        incr n
    }
    return $rows
}
check "wake at the first code that stays" {
    set result [adc::wake_time [wake_rows {0 0 12 39 41 40 41 40 40 41 40 41 40}] 1.8 50e-9]
    near [dict get $result t_wake] 80e-9 1e-15
} "ok"
check "a late excursion moves the wake time" {
    set result [adc::wake_time [wake_rows {0 40 41 43 40 41 40 41 40 41 40 41 40}] 1.8 50e-9]
    near [dict get $result t_wake] 90e-9 1e-15
} "ok"
check "release after the first code is not a negative wake" {
    set result [adc::wake_time [wake_rows {0 0 40 41 40 41 40 41 40 41 40}] 1.8 20e-9]
    near [dict get $result t_wake] 100e-9 1e-15
} "ok"
check "too few codes fail" {adc::wake_time [wake_rows {40 40 40}] 1.8 0} "error: *too few*"

# the command-line measurement on files in a run folder
set measure [file join $here .. scripts measure.tcl]
proc run_folder {files} {
    set folder [file join [pwd] build test_measure [incr ::folders]]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $files {
        file copy $source [file join $folder $target]
    }
    return $folder
}
set folders 0
check "typ figure from a run folder" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/samples_good.txt samples.txt]]
    lindex [split [exec tclsh $measure typ] \n] end
} "missing_codes = 60"
check "conv figure from a run folder" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/samples_good.txt samples.txt]]
    exec tclsh $measure conv
} "code_errors = 0"
check "garbled run file stops the measurement" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/samples_garbled.txt samples.txt]]
    exec tclsh $measure typ
} "error: *samples.txt:7: '0.01X0' is not a number*"
check "missing run file stops the measurement" {
    set env(SIGNOFF_DIR) [run_folder {}]
    exec tclsh $measure conv
} "error: *samples.txt: no such file*"
check "thresholds with a missing offset file stop" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/offsets_zero.txt offsets.txt]]
    exec tclsh $measure thresholds
} "error: *crossings.txt: no such file*"
check "truncated offsets stop the threshold measurement" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/crossings_ideal.txt crossings.txt $cases/offsets_truncated.txt offsets.txt]]
    exec tclsh $measure thresholds
} "error: *offsets.txt: truncated*"
check "ideal crossings give zero DNL" {
    set env(SIGNOFF_DIR) [run_folder [list $cases/crossings_ideal.txt crossings.txt $cases/offsets_zero.txt offsets.txt]]
    set output [exec tclsh $measure thresholds]
    list [regexp -line {^missing_codes = 0$} $output] [regexp -line {^dnl_lsb = 0.0000$} $output]
} "1 1"
unset env(SIGNOFF_DIR)
