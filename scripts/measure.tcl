set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]

# The copy of the front end must give the macro's own ring values at DC to
# within this, a small part of the dynamic error allowed.
set static_limit_mv 0.05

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

proc conv {path track_path dynamic_path} {
    lassign [samples $path] vdd header rows
    lassign [adc::read_table $dynamic_path dynamic {step static_mv pair_first pair_count}] dynamic_header pairs
    set report [dynamic $dynamic_header $pairs $rows]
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
    foreach line [dict get $report lines] {
        puts $line
    }
    dict for {name value} [dict get $report figures] {
        figure $name $value
    }
}

# pair samples against the front-end copy
proc dynamic {header pairs samples} {
    set static [dict get $header static_mv]
    if {$static > $::static_limit_mv} {
        error [format "the front-end copy differs from the macro's own front end at DC by %.4f mV, so it is no reference" $static]
    }
    set first [expr {int([dict get $header pair_first])}]
    set count [expr {int([dict get $header pair_count])}]
    set found [lmap row $pairs {expr {int([dict get $row index])}}]
    set wanted {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend wanted $index
    }
    if {$found ne $wanted} {
        error "pair samples $found where $wanted are needed"
    }
    set levels [dict create]
    foreach row $samples {
        dict set levels [expr {int([dict get $row index])}] [dict get $row vd]
    }
    foreach index [list [expr {$first - 1}] {*}$wanted] {
        if {![dict exists $levels $index]} {
            error "pair sample $index has no row in the samples"
        }
    }

    set droop [adc::hold_droop $pairs]
    set index [dict get $droop index]
    lappend lines [format "largest hold droop at sample %d (vd %.2f mV after %.2f mV): held %.4f mV 0.3 ns after the hold edge, %.4f mV at the evaluation" $index [expr {[dict get $levels $index] * 1e3}] [expr {[dict get $levels [expr {$index - 1}]] * 1e3}] [expr {[dict get $droop early] * 1e3}] [expr {[dict get $droop late] * 1e3}]]
    set worst [adc::dynamic_error $pairs [dict get $header step]]
    set index [dict get $worst index]
    lappend lines [format "largest dynamic error at sample %d (vd %.2f mV after %.2f mV), fine signal %d: %.4f mV at the evaluation, %.4f mV at DC, gain %.3f from fine signal %d, %+.4f LSB" $index [expr {[dict get $levels $index] * 1e3}] [expr {[dict get $levels [expr {$index - 1}]] * 1e3}] [dict get $worst fine] [expr {[dict get $worst transient] * 1e3}] [expr {[dict get $worst static] * 1e3}] [dict get $worst gain] [dict get $worst nearest] [dict get $worst error]]
    lappend lines [format "front-end copy against the macro at DC: %.4f mV" $static]
    dict set figures hold_droop_mv [format %.3f [expr {abs([dict get $droop droop]) * 1e3}]]
    dict set figures dynamic_error_lsb [format %.4f [expr {abs([dict get $worst error])}]]
    return [dict create lines $lines figures $figures]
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
    conv { conv [file join $dir samples.txt] [file join $dir track.txt] [file join $dir dynamic.txt] }
    thresholds { thresholds [file join $dir crossings.txt] [file join $dir offsets.txt] }
    wake { wake [file join $dir samples.txt] }
    default {
        puts stderr "usage: measure.tcl typ|conv|thresholds|wake (files in \$SIGNOFF_DIR)"
        exit 2
    }
}
