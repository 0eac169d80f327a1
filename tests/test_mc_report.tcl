source [file join $here .. scripts mc_report.tcl]

proc ideal {{code {}} {amount 0}} {
    set table {}
    for {set k 1} {$k <= 63} {incr k} {
        lappend table [format %.3f [expr {($k - 32) * 12.5}]]
    }
    if {$code ne ""} {
        lset table $code [format %.3f [expr {[lindex $table $code] + $amount}]]
    }
    return $table
}

# a mismatch run's folders, one sample a dict of what its logs hold
proc run {samples} {
    set folder [file join [pwd] build mc_report_test]
    file delete -force $folder
    set number 0
    foreach sample $samples {
        set path [file join $folder spec thresholds ss_cold_sample_[incr number]]
        file mkdir $path
        if {[dict exists $sample post]} {
            set channel [open [file join $path post.log] w]
            puts $channel [dict get $sample post]
            close $channel
        }
        if {[dict exists $sample run]} {
            set channel [open [file join $path run.log] w]
            puts $channel [dict get $sample run]
            close $channel
        }
    }
    return $folder
}

proc sample {front slope dnl inl {table {}}} {
    if {$table eq ""} {
        set table [ideal]
    }
    dict create \
        post "thresholds, mV of vd: $table\nmissing_codes = 0\nno_missing = 1\ndnl_lsb = $dnl\ninl_lsb = $inl\nlsb_mv = 12.5" \
        run "min_slope = $slope\ni_frontend_ua = $front"
}

set three [list [sample 1200 1.4 0.5 0.3 [ideal 10 -4.5]] [sample 1000 1.6 0.2 0.9] [sample 1100 1.5 0.3 0.4 [ideal 40 3.0]]]

check "spread of current and gain" {
    lrange [mc::report [run $three]] end-4 end-3
} "{front-end current, uA: least 1000.0, median 1100.0, largest 1200.0} {least fine-signal gain: least 1.400, median 1.500, largest 1.600}"
check "median and worst of linearity" {
    lrange [mc::report [run $three]] end-2 end
} "{max |DNL|, LSB: median 0.300, worst 0.500} {max |INL|, LSB: median 0.400, worst 0.900} {least threshold step, mV: median 9.50, worst 8.00}"
check "same figures in the other order" {
    lrange [mc::report [run [lreverse $three]]] end-5 end
} [lrange [mc::report [run $three]] end-5 end]
check "each sample's figures" {
    lindex [mc::report [run $three]] 1
} "ss_cold_sample_1: i_frontend_ua = 1200, min_slope = 1.4, dnl_lsb = 0.5, inl_lsb = 0.3, least_step_mv = 8.000"
check "median of an even count" {mc::median {4 1 3 2}} 2.5
check "missing codes counted" {
    set bad [sample 1000 1.5 1.2 0.9 [ideal 20 -13.0]]
    dict set bad post [string map {"no_missing = 1" "no_missing = 0"} [dict get $bad post]]
    lindex [mc::report [run [list $bad [sample 1000 1.5 0.2 0.3]]]] end-5
} "samples free of missing codes: 1 of 2"

check "missing deck log fails" {
    mc::report [run [list [sample 1000 1.5 0.2 0.3] [dict remove [sample 1000 1.5 0.2 0.3] run]]]
} "error: *ss_cold_sample_2*run.log: no such file"
check "missing gain fails" {
    set bad [sample 1000 1.5 0.2 0.3]
    dict set bad run "i_frontend_ua = 1000"
    mc::report [run [list $bad]]
} "error: *run.log: no min_slope in it"
check "garbled current fails" {
    mc::report [run [list [sample 10x0 1.5 0.2 0.3]]]
} "error: *run.log: '10x0' for i_frontend_ua is not a number"
check "short threshold list fails" {
    mc::report [run [list [sample 1000 1.5 0.2 0.3 [lrange [ideal] 0 end-1]]]]
} "error: *post.log: 62 thresholds, not 63"
check "missing sample fails" {
    set folder [run [list [sample 1000 1.5 0.2 0.3] [sample 1000 1.5 0.2 0.3]]]
    file delete -force [file join $folder spec thresholds ss_cold_sample_1]
    mc::report $folder
} "error: *sample 1 is missing"
check "empty run fails" {
    set folder [run {}]
    file mkdir $folder
    mc::report $folder
} "error: *no sample was run"
