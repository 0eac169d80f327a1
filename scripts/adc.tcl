namespace eval adc {
    variable lsb 0.0125
    variable codes 64
}

# table files

proc adc::read_table {path kind {required {}}} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[lindex $lines 0] ne "niata-fold $kind"} {
        error "$path: not a $kind file (first line is '[lindex $lines 0]')"
    }
    set header [dict create]
    set rows {}
    set columns {}
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$ended} {
            error "$path:$number: text after the end line"
        }
        if {$line eq "end"} {
            set ended 1
        } elseif {[llength $columns] == 0} {
            set words [split [regsub -all {\s+} $line " "] " "]
            set key [lindex $words 0]
            if {$key eq "columns"} {
                set columns [lrange $words 1 end]
            } elseif {[llength $words] == 2 && [string is double -strict [lindex $words 1]]} {
                dict set header $key [lindex $words 1]
            } else {
                error "$path:$number: unreadable header line '$line'"
            }
        } else {
            set words [split [regsub -all {\s+} $line " "] " "]
            if {[llength $words] != [llength $columns]} {
                error "$path:$number: [llength $words] values where [llength $columns] columns are named"
            }
            set row [dict create]
            foreach name $columns value $words {
                if {![string is double -strict $value]} {
                    error "$path:$number: '$value' is not a number"
                }
                dict set row $name $value
            }
            lappend rows $row
        }
    }
    if {!$ended} {
        error "$path: truncated (no end line)"
    }
    if {![dict exists $header count] || [dict get $header count] != [llength $rows]} {
        error "$path: [llength $rows] rows, but the header promises [expr {[dict exists $header count] ? [dict get $header count] : {no count}}]"
    }
    foreach key $required {
        if {![dict exists $header $key]} {
            error "$path: no $key in the header"
        }
    }
    if {"index" ni $columns} {
        error "$path: no index column"
    }
    return [list $header $rows]
}

proc adc::column {rows name} {
    set values {}
    foreach row $rows {
        lappend values [dict get $row $name]
    }
    return $values
}

# output code of one row

proc adc::code {row vdd} {
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[dict get $row d$bit] > $vdd / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

proc adc::over {row vdd} {
    expr {[dict get $row ovr] > $vdd / 2.0}
}

# ideal transfer

proc adc::ideal_code {vd} {
    variable lsb
    set code [expr {int(floor($vd / $lsb + 1e-9)) + 32}]
    expr {min(63, max(0, $code))}
}

proc adc::missing_codes {found} {
    set seen [lrepeat $adc::codes 0]
    foreach code $found {
        if {![string is integer -strict $code] || $code < 0 || $code >= $adc::codes} {
            error "'$code' is not a code"
        }
        lset seen $code 1
    }
    set missing {}
    for {set code 0} {$code < $adc::codes} {incr code} {
        if {![lindex $seen $code]} {
            lappend missing $code
        }
    }
    return $missing
}

# conversion errors

proc adc::code_errors {samples vdd} {
    variable lsb
    set errors {}
    foreach row $samples {
        set vd [dict get $row vd]
        set code [code $row $vdd]
        set flagged [over $row $vdd]
        set ideal [ideal_code $vd]
        set wrong [expr {abs($code - $ideal) > 1}]
        # ovr may go either way within one LSB of full scale
        if {abs($vd) > 0.4 + $lsb && !$flagged} {
            set wrong 1
        }
        if {abs($vd) < 0.4 - $lsb && $flagged} {
            set wrong 1
        }
        if {$wrong} {
            lappend errors [list [dict get $row index] $vd $ideal $code $flagged]
        }
    }
    return $errors
}

# linearity from a threshold table

proc adc::linearity {thresholds} {
    variable lsb
    set count [llength $thresholds]
    if {$count != 63} {
        error "$count thresholds where 63 are needed"
    }
    set first [lindex $thresholds 0]
    set last [lindex $thresholds end]
    set step [expr {($last - $first) / 62.0}]

    # a table that falls on average has no positive step to measure against
    set scale $step
    if {$step <= 0} {
        set scale $lsb
    }

    set missing 0
    set dnl 0.0
    set worst_code 0
    for {set k 1} {$k < 63} {incr k} {
        set width [expr {[lindex $thresholds $k] - [lindex $thresholds $k-1]}]
        if {$width <= 0} {
            incr missing
        }
        set error [expr {$width / $scale - 1.0}]
        if {abs($error) > abs($dnl)} {
            set dnl $error
            set worst_code $k
        }
    }

    set inl 0.0
    for {set k 0} {$k < 63} {incr k} {
        set error [expr {([lindex $thresholds $k] - $first) / $scale - $k}]
        if {abs($error) > abs($inl)} {
            set inl $error
        }
    }
    return [dict create dnl $dnl inl $inl missing $missing step $step worst_code $worst_code]
}

# thresholds from the front-end sweep and the comparator offsets

proc adc::thresholds {crossings slopes offsets} {
    if {[llength $crossings] != 63 || [llength $slopes] != 63 || [llength $offsets] != 16} {
        error "[llength $crossings] crossings, [llength $slopes] slopes and [llength $offsets] offsets where 63, 63 and 16 are needed"
    }
    set found {}
    set index 0
    foreach crossing $crossings slope $slopes {
        incr index
        if {$slope == 0} {
            error "threshold $index: the fine signal has no slope at its crossing"
        }
        set offset [lindex $offsets [expr {$index % 16}]]
        lappend found [expr {$crossing + $offset / $slope}]
    }
    return $found
}

# wake-up time

proc adc::wake_time {samples vdd release} {
    set codes {}
    foreach row $samples {
        lappend codes [code $row $vdd]
    }
    set tail [lsort -integer [lrange $codes end-7 end]]
    if {[llength $tail] < 8} {
        error "[llength $codes] codes are too few to tell the settled code"
    }
    set settled [lindex $tail 4]

    # first code from which every later one stays within 1 LSB
    set first -1
    for {set n [expr {[llength $codes] - 1}]} {$n >= 0} {incr n -1} {
        if {abs([lindex $codes $n] - $settled) > 1} {
            break
        }
        set first $n
    }
    if {$first < 0} {
        error "the last code is more than 1 LSB from the settled code"
    }
    set ready [dict get [lindex $samples $first] t_out]
    return [dict create t_wake [expr {$ready - $release}] settled $settled first $first]
}
