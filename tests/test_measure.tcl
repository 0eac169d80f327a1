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

# aperture delay
# A tone of 0.39 V at 49.2 MHz, the hold node following it with a known gain
# and delay, sampled on the bench's 50 ps grid over the last 1.2 ns of each
# track phase.
proc tone {t} {
    expr {0.39 * sin(2 * acos(-1) * 49.21875e6 * $t)}
}
proc code_row {index t_sample vd code} {
    set row [dict create index $index t_sample $t_sample vd $vd t_out [expr {$t_sample + 20e-9}] ovr 0]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set row d$bit [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
    }
    return $row
}
proc track_case {delay gain {count 8} {input tone}} {
    set samples {}
    set track {}
    for {set n 0} {$n < $count} {incr n} {
        set t_sample [expr {300e-9 + $n * 10e-9 + 0.3e-9}]
        set effective [$input [expr {$t_sample - $delay}]]
        lappend samples [code_row $n $t_sample [$input $t_sample] [adc::ideal_code $effective]]
        for {set j 0} {$j < 25} {incr j} {
            set t [expr {$t_sample - 1.2e-9 + $j * 50e-12}]
            lappend track [dict create index $n t $t vin [$input $t] vhold [expr {$gain * [$input [expr {$t - $delay}]]}]]
        }
    }
    return [list $samples $track]
}
proc flat {t} {
    return 0.1
}
check "known aperture delay" {
    lassign [track_case 150e-12 0.99] samples track
    set fit [adc::aperture_delay $track $samples]
    list [near [dict get $fit delay] 150e-12 1e-12] [near [dict get $fit gain] 0.99 2e-3]
} "ok ok"
check "a hold node that leads gives a negative delay" {
    lassign [track_case -100e-12 1.0] samples track
    near [dict get [adc::aperture_delay $track $samples] delay] -100e-12 1e-12
} "ok"
check "effective input is taken before the hold edge" {
    lassign [track_case 150e-12 1.0] samples track
    set row [lindex [adc::effective_inputs $track $samples 150e-12] 3]
    near [dict get $row vd] [tone [expr {[dict get $row t_sample] - 150e-12}]] 1e-4
} "ok"
check "codes read at the effective instant have no error" {
    lassign [track_case 400e-12 1.0 16] samples track
    set late [llength [adc::code_errors $samples 1.8]]
    set fit [adc::aperture_delay $track $samples]
    set effective [adc::effective_inputs $track $samples [dict get $fit delay]]
    list [expr {$late > 0}] [llength [adc::code_errors $effective 1.8]]
} "1 0"
check "a DC input cannot give a delay" {
    lassign [track_case 150e-12 1.0 8 flat] samples track
    adc::aperture_delay $track $samples
} "error: *no slope*"
check "an instant outside the window fails" {
    lassign [track_case 150e-12 1.0] samples track
    adc::effective_inputs $track $samples 2e-9
} "error: *outside its track window"
check "a track window without its sample fails" {
    lassign [track_case 150e-12 1.0] samples track
    adc::aperture_delay $track [lrange $samples 1 end]
} "error: track window 0 has no sample"

# wake-up
proc wake_rows {codes {vd 0.10625}} {
    set rows {}
    set n 0
    foreach code $codes {
        lappend rows [code_row $n [expr {80e-9 + $n * 10e-9}] $vd $code]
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
check "codes are judged against the ideal code, not the settled one" {
    set result [adc::wake_time [wake_rows {0 0 38 42 41 41 41 41 41 41 41}] 1.8 50e-9]
    near [dict get $result t_wake] 90e-9 1e-15
} "ok"
check "a run that settles on a wrong code fails" {adc::wake_time [wake_rows {0 0 42 42 42 42 42 42 42 42}] 1.8 50e-9} "error: the last code, 42, is more than 1 LSB from the ideal code 40"
check "no samples fail" {adc::wake_time {} 1.8 0} "error: no samples*"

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
proc write_table {path kind header rows} {
    set channel [open $path w]
    puts $channel "niata-fold $kind"
    dict for {key value} $header {
        puts $channel "$key $value"
    }
    puts $channel "count [llength $rows]"
    puts $channel "columns [dict keys [lindex $rows 0]]"
    foreach row $rows {
        puts $channel [join [dict values $row] " "]
    }
    puts $channel end
    close $channel
}
# A pair sample whose fine signals lie 25 mV apart at DC, fine signal 3 at
# 1 mV from its crossing with a slope of 2 and the others with a slope of 4,
# each moved at the evaluation by the volts given for it.
proc pair_row {index droop {moves {}}} {
    set t_hold [expr {300e-9 + $index * 10e-9}]
    set row [dict create index $index t_hold $t_hold t_eval [expr {$t_hold + 5e-9}] hold_early 0.1 hold_eval [expr {0.1 + $droop}] vhp 1.25 vhn 1.15]
    set static {}
    for {set k 0} {$k < 16} {incr k} {
        lappend static [expr {0.001 + 0.025 * ($k - 3)}]
    }
    for {set k 0} {$k < 16} {incr k} {
        set move [expr {[dict exists $moves $k] ? [dict get $moves $k] : 0.0}]
        dict set row fine$k [expr {[lindex $static $k] + $move}]
    }
    for {set k 0} {$k < 16} {incr k} {
        dict set row dc$k [lindex $static $k]
    }
    for {set k 0} {$k < 16} {incr k} {
        dict set row up$k [expr {[lindex $static $k] + ($k == 3 ? 2.0 : 4.0) * 0.001}]
    }
    return $row
}
proc conv_folder {delay {damage {}} {target track.txt} {pairs {}} {static 0.002}} {
    lassign [track_case $delay 1.0 16] samples track
    if {$pairs eq ""} {
        set pairs [list [pair_row 4 0.0005 {7 0.00125}] [pair_row 5 -0.0002 {}]]
    }
    set folder [run_folder {}]
    write_table [file join $folder samples.txt] samples {vdd 1.8} $samples
    write_table [file join $folder track.txt] track {points 25 track_ns 2.9} $track
    write_table [file join $folder dynamic.txt] dynamic [list static_mv $static pair_first 4 pair_count 2 step 0.001] $pairs
    if {$damage eq "garble"} {
        exec sed -i {12s/ [^ ]*$/ 0.0x1/} [file join $folder $target]
    } elseif {$damage eq "truncate"} {
        exec sed -i {$d} [file join $folder $target]
    } elseif {$damage eq "remove"} {
        file delete [file join $folder $target]
    }
    return $folder
}
check "conv figures from a run folder" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12]
    set output [exec tclsh $measure conv]
    regexp -line {^aperture_ps = (\S+)$} $output -> aperture
    list [regexp -line {^code_errors = 0$} $output] [near $aperture 250 2] [regexp -line {^track_ns = 2.900$} $output]
} "1 ok 1"
check "conv without its track file stops" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 remove]
    exec tclsh $measure conv
} "error: *track.txt: no such file*"
check "garbled track file stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 garble]
    exec tclsh $measure conv
} "error: *track.txt:12: '0.0x1' is not a number*"
check "truncated track file stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 truncate]
    exec tclsh $measure conv
} "error: *track.txt: truncated*"
check "conv dynamic figures from a run folder" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12]
    set output [exec tclsh $measure conv]
    list [regexp -line {^hold_droop_mv = 0.500$} $output] [regexp -line {^dynamic_error_lsb = 0.0500$} $output] [regexp -line {^largest dynamic error at sample 4 .*, fine signal 7: } $output]
} "1 1 1"
check "conv without its dynamic file stops" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 remove dynamic.txt]
    exec tclsh $measure conv
} "error: *dynamic.txt: no such file*"
check "garbled dynamic file stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 garble dynamic.txt [list [pair_row 4 0.0005] [pair_row 5 0.0] [pair_row 6 0.0] [pair_row 7 0.0] [pair_row 8 0.0]]]
    exec tclsh $measure conv
} "error: *dynamic.txt:12: '0.0x1' is not a number*"
check "truncated dynamic file stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 truncate dynamic.txt]
    exec tclsh $measure conv
} "error: *dynamic.txt: truncated*"
check "a missing pair sample stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 {} {} [list [pair_row 5 0.0]]]
    exec tclsh $measure conv
} "error: pair samples 5 where 4 5 are needed*"
check "a front-end copy unlike the macro stops conv" {
    set env(SIGNOFF_DIR) [conv_folder 250e-12 {} {} {} 0.2]
    exec tclsh $measure conv
} "error: the front-end copy differs *0.2000 mV*"
# segments of a run merged, the first without pair samples
set saved $here
source [file join $here .. scripts segments.tcl]
set here $saved
check "segments merge pair samples and keep the largest copy mismatch" {
    set dir [run_folder {}]
    set env(SIGNOFF_DIR) $dir
    file mkdir [file join $dir segment0] [file join $dir segment1]
    set rows [list [pair_row 0 0.0005] [pair_row 1 0.0]]
    set channel [open [file join $dir segment0 dynamic.txt] w]
    puts $channel "niata-fold dynamic\nstatic_mv 0.003\npair_first 4\npair_count 2\nstep 0.001\ncount 0\ncolumns [dict keys [lindex $rows 0]]\nend"
    close $channel
    write_table [file join $dir segment1 dynamic.txt] dynamic {static_mv 0.001 pair_first 4 pair_count 2 step 0.001} $rows
    segments::merge [list [list 0 0 [file join $dir segment0]] [list 1 4 [file join $dir segment1]]] dynamic dynamic.txt
    lassign [adc::read_table [file join $dir dynamic.txt] dynamic] header merged
    list [dict get $header static_mv] [dict get $header count] [lmap row $merged {dict get $row index}] [dict get [lindex $merged 0] hold_eval]
} "0.003 2 {4 5} 0.1005"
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

# dynamic accuracy of the pair samples
check "known droop and dynamic error" {
    set rows [list [pair_row 0 0.0005 {7 0.00125}]]
    set droop [adc::hold_droop $rows]
    set worst [adc::dynamic_error $rows 0.001]
    list [near [dict get $droop droop] 0.0005 1e-9] [near [dict get $worst error] 0.05 1e-6] [dict get $worst fine] [near [dict get $worst gain] 2.0 1e-6] [dict get $worst nearest]
} "ok ok 7 ok 3"
check "dynamic error and droop keep their sign" {
    set rows [list [pair_row 0 -0.0005 {7 -0.00125}]]
    list [near [dict get [adc::hold_droop $rows] droop] -0.0005 1e-9] [near [dict get [adc::dynamic_error $rows 0.001] error] -0.05 1e-6]
} "ok ok"
check "a falling crossing gives the same error" {
    set row [pair_row 0 0.0 {7 0.00125}]
    dict set row up3 [expr {[dict get $row dc3] - 0.002}]
    near [dict get [adc::dynamic_error [list $row] 0.001] error] 0.05 1e-6
} "ok"
check "worst pair sample taken in both orders" {
    set one [pair_row 4 -0.0012 {2 0.001}]
    set two [pair_row 5 0.0007 {9 -0.002 12 0.0005}]
    set result {}
    foreach rows [list [list $one $two] [list $two $one]] {
        set droop [adc::hold_droop $rows]
        set worst [adc::dynamic_error $rows 0.001]
        lappend result [dict get $droop index] [near [dict get $droop droop] -0.0012 1e-9] [dict get $worst index] [dict get $worst fine] [near [dict get $worst error] -0.08 1e-6]
    }
    set result
} "4 ok 5 9 ok 4 ok 5 9 ok"
check "no pair samples fail" {adc::dynamic_error {} 0.001} "error: no pair samples"
check "a pair sample without its DC values fails" {
    adc::dynamic_error [list [dict remove [pair_row 0 0.0] dc5]] 0.001
} "error: pair sample 0: no dc5 column"
check "a fine signal with no slope fails" {
    set row [pair_row 0 0.0]
    dict set row up3 [dict get $row dc3]
    adc::dynamic_error [list $row] 0.001
} "error: pair sample 0: fine signal 3 has no slope at its crossing"

# agreement of model and transistor thresholds
# codes of a converter with the given thresholds on the record laid at the ideal ones
proc agreement_codes {thresholds {moves {}}} {
    set codes {}
    foreach level [adc::agreement_levels [ramp]] {
        set code 0
        foreach threshold $thresholds {
            if {$level >= $threshold} {
                incr code
            }
        }
        lappend codes $code
    }
    foreach {index code} $moves {
        lset codes $index $code
    }
    return $codes
}
check "agreement record has two samples a threshold and one past each end" {
    set levels [adc::agreement_levels [ramp]]
    list [llength $levels] [format %.6f [lindex $levels 0]] [format %.6f [lindex $levels 1]] [format %.6f [lindex $levels 2]] [format %.6f [lindex $levels end]]
} "128 -0.396875 -0.390625 -0.384375 0.396875"
check "equal converters agree within 0.25 LSB" {
    set codes [agreement_codes [ramp]]
    dict get [adc::agreement [ramp] $codes $codes] max_err
} 0.25
check "transistor threshold half an LSB high is 0.75" {
    set model [agreement_codes [ramp]]
    set transistor [agreement_codes [ramp {19 0.5}]]
    set result [adc::agreement [ramp] $model $transistor]
    list [dict get $result max_err] [lindex [dict get $result misses] 0 0]
} "0.75 20"
check "transistor threshold a whole LSB low is 1.25" {
    set model [agreement_codes [ramp]]
    set transistor [agreement_codes [ramp {29 -1.0}]]
    dict get [adc::agreement [ramp] $model $transistor] max_err
} 1.25
check "a miss in the model counts as one in the transistors" {
    set ideal [agreement_codes [ramp]]
    set moved [agreement_codes [ramp {19 0.5}]]
    list [dict get [adc::agreement [ramp] $moved $ideal] max_err] [dict get [adc::agreement [ramp] $ideal $moved] max_err]
} "0.75 0.75"
check "model table shifted by one row fails" {
    set shifted [lrange [ramp] 1 end]
    lappend shifted 0.4
    set model {}
    set transistor {}
    foreach level [adc::agreement_levels $shifted] {
        set code 0
        foreach threshold $shifted {
            if {$level >= $threshold} {incr code}
        }
        lappend model $code
        lappend transistor [adc::ideal_code $level]
    }
    set result [adc::agreement $shifted $model $transistor]
    list [dict get $result max_err] [llength [dict get $result misses]]
} "1.25 63"
check "end threshold crossed outside the record is 1 LSB" {
    set ideal [agreement_codes [ramp]]
    set low [adc::agreement [ramp] $ideal [agreement_codes [ramp] {0 1}]]
    set high [adc::agreement [ramp] $ideal [agreement_codes [ramp] {127 62}]]
    list [dict get $low max_err] [lindex [dict get $low misses] 0 0] [dict get $high max_err] [lindex [dict get $high misses] 0 0]
} "1.0 1 1.0 63"
check "agreement with a short record fails" {
    set codes [agreement_codes [ramp]]
    adc::agreement [ramp] [lrange $codes 0 end-1] $codes
} "error: 127 model codes where 128 are needed"
check "agreement with a garbled code fails" {
    set codes [agreement_codes [ramp]]
    adc::agreement [ramp] $codes [lreplace $codes 5 5 2x]
} "error: transistor code '2x' is not a code"
