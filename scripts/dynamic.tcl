set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]
source [file join $here fft.tcl]

# 256 samples of a coherent tone near 49 MHz, 125 cycles, through the model
# and the transistor converter
proc dynamic {} {
    set seed [record::seed]
    set dir $::env(SIGNOFF_DIR)
    set total 256
    set cycles 125
    set amplitude 0.39
    set frequency [expr {$cycles * 100e6 / $total}]

    set params [record::parameters]
    set rows [record::tone $total $amplitude $frequency 0.1]
    record::write_waveform [file join $dir waveform.txt] $rows
    record::write_stimulus [file join $dir stimulus.inc] $rows

    set model [record::model $params [file join $dir waveform.txt] [file join $dir model_codes.txt] $total $seed]
    set transistor [record::transistors 8 $total]

    set differ 0
    set worst 0
    set lines {}
    foreach model_row $model transistor_row $transistor {
        set difference [expr {[dict get $transistor_row code] - [dict get $model_row code]}]
        if {$difference != 0} {
            incr differ
            lappend lines [format "sample %d: vd %.2f mV, model %d, transistors %d" [dict get $model_row index] [expr {[dict get $model_row vd] * 1e3}] [dict get $model_row code] [dict get $transistor_row code]]
        }
        set worst [expr {max($worst, abs($difference))}]
    }
    puts [join $lines \n]
    set model_fft [fft::sndr [lmap row $model {dict get $row code}] $cycles]
    set transistor_fft [fft::sndr [lmap row $transistor {dict get $row code}] $cycles]
    puts [format "tone %.4f MHz, %d samples" [expr {$frequency / 1e6}] $total]
    puts "samples_differing = $differ"
    puts "max_code_difference = $worst"
    puts [format "sndr_model_db = %.2f" [dict get $model_fft sndr_db]]
    puts [format "sndr_transistor_db = %.2f" [dict get $transistor_fft sndr_db]]
}

if {[catch dynamic message]} {
    puts stderr $message
    exit 1
}
