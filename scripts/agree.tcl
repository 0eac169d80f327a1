set here [file dirname [file normalize [info script]]]
source [file join $here record.tcl]

# model and transistors on one record at the model's own thresholds
proc agree {} {
    set seed [record::seed]
    set dir $::env(SIGNOFF_DIR)

    set params [record::parameters]
    set thresholds [record::thresholds $params]
    set levels [adc::agreement_levels $thresholds]
    set total [llength $levels]
    set rows [record::levels $levels]
    record::write_waveform [file join $dir waveform.txt] $rows
    record::write_stimulus [file join $dir stimulus.inc] $rows

    set model [record::model $params [file join $dir waveform.txt] [file join $dir model_codes.txt] $total $seed]
    set transistor [record::transistors 4 $total]

    # both converters must have held the record's input
    foreach level $levels model_row $model transistor_row $transistor {
        foreach {name row} [list model $model_row transistors $transistor_row] {
            if {abs([dict get $row vd] - $level) > 0.02 * $adc::lsb} {
                error [format "sample %d: the %s held %.4f mV where the record has %.4f mV" [dict get $row index] $name [expr {[dict get $row vd] * 1e3}] [expr {$level * 1e3}]]
            }
        }
    }

    set result [adc::agreement $thresholds [lmap row $model {dict get $row code}] [lmap row $transistor {dict get $row code}]]
    foreach miss [dict get $result misses] {
        lassign $miss k bound model_pair transistor_pair
        puts [format "threshold %d at %.3f mV: model reads %s, transistors %s, within %.2f LSB" $k [expr {[lindex $thresholds $k-1] * 1e3}] $model_pair $transistor_pair $bound]
    }
    puts "thresholds that agree: [expr {63 - [llength [dict get $result misses]]}] of 63"
    puts "max_err_lsb = [dict get $result max_err]"
}

if {[catch agree message]} {
    puts stderr $message
    exit 1
}
