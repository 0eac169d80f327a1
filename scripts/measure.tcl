set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]

proc figure {name value} {
    puts "$name = $value"
}

proc folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return .
}

proc samples {path} {
    lassign [adc::read_table $path samples {vdd}] header rows
    return [list [dict get $header vdd] $header $rows]
}

proc typ {path} {
    lassign [samples $path] vdd header rows
    set codes {}
    foreach row $rows {
        lappend codes [adc::code $row $vdd]
    }
    puts "codes: $codes"
    set missing [adc::missing_codes $codes]
    puts "codes never seen: [expr {[llength $missing] ? $missing : {none}}]"
    figure missing_codes [llength $missing]
}

proc conv {path track_path} {
    lassign [samples $path] vdd header rows
    lassign [adc::read_table $track_path track {points track_ns}] track_header track
    set fit [adc::aperture_delay $track $rows]
    set delay [dict get $fit delay]
    puts [format "aperture delay %.1f ps, tracking gain %.4f, from %d points" [expr {$delay * 1e12}] [dict get $fit gain] [dict get $fit points]]
    set effective [adc::effective_inputs $track $rows $delay]
    set errors [adc::code_errors $effective $vdd]
    foreach error $errors {
        lassign $error index vd ideal code flagged
        puts [format "sample %d: vd %.2f mV at the effective instant, ideal %d, read %d, ovr %d" $index [expr {$vd * 1e3}] $ideal $code $flagged]
    }
    figure code_errors [llength $errors]
    figure aperture_ps [format %.1f [expr {$delay * 1e12}]]
    figure track_ns [format %.3f [dict get $track_header track_ns]]
}

proc thresholds {crossing_path offset_path} {
    lassign [adc::read_table $crossing_path crossings] header rows
    set crossings [adc::column $rows crossing]
    set slopes [adc::column $rows slope]
    lassign [adc::read_table $offset_path offsets] header rows
    set offsets [adc::column $rows vos]

    set found [adc::thresholds $crossings $slopes $offsets]
    set result [adc::linearity $found]
    puts "thresholds, mV of vd: [lmap value $found {format %.3f [expr {$value * 1e3}]}]"
    if {[dict get $result step] <= 0} {
        puts "the thresholds fall on average, so DNL and INL are taken against the nominal LSB"
    }
    figure missing_codes [dict get $result missing]
    figure no_missing [expr {[dict get $result missing] == 0}]
    figure dnl_lsb [format %.4f [expr {abs([dict get $result dnl])}]]
    figure inl_lsb [format %.4f [expr {abs([dict get $result inl])}]]
    figure lsb_mv [format %.4f [expr {[dict get $result step] * 1e3}]]
}

proc wake {path} {
    lassign [adc::read_table $path samples {vdd release}] header rows
    set result [adc::wake_time $rows [dict get $header vdd] [dict get $header release]]
    puts "first code within 1 LSB of ideal from then on: [dict get $result code] (ideal [dict get $result ideal]) at edge [dict get $result first]"
    figure t_wake_ns [format %.2f [expr {[dict get $result t_wake] * 1e9}]]
}

set mode [lindex $argv 0]
set dir [folder]
switch -- $mode {
    typ { typ [file join $dir samples.txt] }
    conv { conv [file join $dir samples.txt] [file join $dir track.txt] }
    thresholds { thresholds [file join $dir crossings.txt] [file join $dir offsets.txt] }
    wake { wake [file join $dir samples.txt] }
    default {
        puts stderr "usage: measure.tcl typ|conv|thresholds|wake (files in \$SIGNOFF_DIR)"
        exit 2
    }
}
