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

# aperture delay

# Least-squares fit of the hold node to the input while tracking,
# vhold = a vin + b dvin/dt + c, so the hold node lags by d = -b / a. The
# slope is taken in V/ns to keep the normal equations in scale.
# Points within 0.1 ns of the hold edge are left out, as the switch is
# already turning off there.
proc adc::aperture_delay {track samples} {
    set groups [dict create]
    foreach row $track {
        dict lappend groups [expr {int([dict get $row index])}] $row
    }
    set times [dict create]
    foreach row $samples {
        dict set times [expr {int([dict get $row index])}] [dict get $row t_sample]
    }
    set sums [lrepeat 9 0.0]
    set right [lrepeat 3 0.0]
    set used 0
    dict for {index points} $groups {
        if {![dict exists $times $index]} {
            error "track window $index has no sample"
        }
        set edge [dict get $times $index]
        set count [llength $points]
        if {$count < 3} {
            error "track window $index has $count points"
        }
        for {set j 1} {$j < $count - 1} {incr j} {
            set before [lindex $points $j-1]
            set here [lindex $points $j]
            set after [lindex $points $j+1]
            set t [dict get $here t]
            if {$t > $edge - 0.1e-9} {
                continue
            }
            set span [expr {[dict get $after t] - [dict get $before t]}]
            if {$span <= 0} {
                error "track window $index: times do not rise at point $j"
            }
            set slope [expr {([dict get $after vin] - [dict get $before vin]) / $span * 1e-9}]
            set basis [list [dict get $here vin] $slope 1.0]
            set value [dict get $here vhold]
            for {set r 0} {$r < 3} {incr r} {
                for {set c 0} {$c < 3} {incr c} {
                    lset sums [expr {3 * $r + $c}] [expr {[lindex $sums [expr {3 * $r + $c}]] + [lindex $basis $r] * [lindex $basis $c]}]
                }
                lset right $r [expr {[lindex $right $r] + [lindex $basis $r] * $value}]
            }
            incr used
        }
    }
    if {$used < 3} {
        error "$used track points are too few to fit the aperture delay"
    }
    lassign [solve3 $sums $right] gain lead offset
    if {$gain <= 0} {
        error "the hold node does not follow the input (gain $gain)"
    }
    return [dict create delay [expr {-$lead / $gain * 1e-9}] gain $gain offset $offset points $used]
}

# 3 x 3 linear system by Cramer's rule
proc adc::solve3 {matrix right} {
    set det [det3 $matrix]
    set diagonal [expr {[lindex $matrix 0] * [lindex $matrix 4] * [lindex $matrix 8]}]
    if {$diagonal <= 0 || abs($det) < 1e-9 * $diagonal} {
        error "the input has no slope in the track windows, so the aperture delay cannot be fitted"
    }
    set result {}
    for {set c 0} {$c < 3} {incr c} {
        set column $matrix
        for {set r 0} {$r < 3} {incr r} {
            lset column [expr {3 * $r + $c}] [lindex $right $r]
        }
        lappend result [expr {[det3 $column] / $det}]
    }
    return $result
}

proc adc::det3 {m} {
    lassign $m a b c d e f g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# input at the effective sampling instant, the hold edge less the delay,
# interpolated on the sample's own track window
proc adc::effective_inputs {track samples delay} {
    set groups [dict create]
    foreach row $track {
        dict lappend groups [expr {int([dict get $row index])}] $row
    }
    set result {}
    foreach row $samples {
        set index [expr {int([dict get $row index])}]
        if {![dict exists $groups $index]} {
            error "sample $index has no track window"
        }
        set points [dict get $groups $index]
        set instant [expr {[dict get $row t_sample] - $delay}]
        set found {}
        for {set j 0} {$j < [llength $points] - 1} {incr j} {
            set early [lindex $points $j]
            set late [lindex $points $j+1]
            set t0 [dict get $early t]
            set t1 [dict get $late t]
            if {$instant >= $t0 && $instant <= $t1 && $t1 > $t0} {
                set share [expr {($instant - $t0) / ($t1 - $t0)}]
                set found [expr {[dict get $early vin] + $share * ([dict get $late vin] - [dict get $early vin])}]
                break
            }
        }
        if {$found eq ""} {
            error "sample $index: the effective instant lies outside its track window"
        }
        lappend result [dict replace $row vd $found]
    }
    return $result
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

# first code from which every later one stays within 1 LSB of the ideal
# code of its input
proc adc::wake_time {samples vdd release} {
    if {[llength $samples] == 0} {
        error "no samples to judge the wake-up by"
    }
    set first -1
    for {set n [expr {[llength $samples] - 1}]} {$n >= 0} {incr n -1} {
        set row [lindex $samples $n]
        if {abs([code $row $vdd] - [ideal_code [dict get $row vd]]) > 1} {
            break
        }
        set first $n
    }
    if {$first < 0} {
        set row [lindex $samples end]
        error "the last code, [code $row $vdd], is more than 1 LSB from the ideal code [ideal_code [dict get $row vd]]"
    }
    set row [lindex $samples $first]
    set ready [dict get $row t_out]
    return [dict create t_wake [expr {$ready - $release}] code [code $row $vdd] ideal [ideal_code [dict get $row vd]] first $first]
}

# model against transistors at each threshold

# Input levels of the agreement record, rising: one 0.75 LSB below the
# first threshold, two a threshold at k - 0.25 and k + 0.25 LSB, one 0.75 LSB
# above the last.
proc adc::agreement_levels {thresholds} {
    variable lsb
    if {[llength $thresholds] != 63} {
        error "[llength $thresholds] thresholds where 63 are needed"
    }
    set levels [list [expr {[lindex $thresholds 0] - 0.75 * $lsb}]]
    foreach threshold $thresholds {
        lappend levels [expr {$threshold - 0.25 * $lsb}] [expr {$threshold + 0.25 * $lsb}]
    }
    lappend levels [expr {[lindex $thresholds end] + 0.75 * $lsb}]
    return $levels
}

# Threshold k agrees when both converters read exactly k - 1 at its lower
# sample and k at its upper one. Otherwise its bound is the farthest sample,
# from the model's threshold, of the pairs in which either converter crosses
# from below k to k or above; a crossing outside the record is 1 LSB.
proc adc::agreement {thresholds model transistor} {
    variable lsb
    set levels [agreement_levels $thresholds]
    set count [llength $levels]
    foreach name {model transistor} {
        if {[llength [set $name]] != $count} {
            error "[llength [set $name]] $name codes where $count are needed"
        }
        foreach code [set $name] {
            if {![string is integer -strict $code] || $code < 0 || $code >= $adc::codes} {
                error "$name code '$code' is not a code"
            }
        }
    }
    set worst 0.0
    set misses {}
    for {set k 1} {$k <= 63} {incr k} {
        # samples judged for threshold k and the code each must read
        set judged [dict create [expr {2 * $k - 1}] [expr {$k - 1}] [expr {2 * $k}] $k]
        if {$k == 1} {
            dict set judged 0 0
        } elseif {$k == 63} {
            dict set judged [expr {$count - 1}] 63
        }
        set agreed 1
        dict for {i want} $judged {
            if {[lindex $model $i] != $want || [lindex $transistor $i] != $want} {
                set agreed 0
            }
        }
        if {$agreed} {
            set bound 0.25
        } else {
            set bound 0.25
            foreach codes [list $model $transistor] {
                if {[lindex $codes 0] >= $k || [lindex $codes end] < $k} {
                    set bound [expr {max($bound, 1.0)}]
                    continue
                }
                set below -1
                set above -1
                for {set i 0} {$i < $count} {incr i} {
                    if {[lindex $codes $i] < $k} {
                        set below $i
                    } elseif {$above < 0} {
                        set above $i
                    }
                }
                set first [expr {min($below, $above)}]
                set last [expr {max($below, $above)}]
                set reference [lindex $thresholds $k-1]
                foreach i [list $first $last] {
                    set distance [expr {abs([lindex $levels $i] - $reference) / $lsb}]
                    set bound [expr {max($bound, round($distance * 4.0) / 4.0)}]
                }
            }
            set pair [list [expr {2 * $k - 1}] [expr {2 * $k}]]
            lappend misses [list $k $bound [lmap i $pair {lindex $model $i}] [lmap i $pair {lindex $transistor $i}]]
        }
        set worst [expr {max($worst, $bound)}]
    }
    return [dict create max_err $worst misses $misses levels $levels]
}

# dynamic accuracy of the pair samples

proc adc::require_columns {rows names} {
    if {[llength $rows] == 0} {
        error "no pair samples"
    }
    foreach row $rows {
        foreach name $names {
            if {![dict exists $row $name]} {
                error "pair sample [dict get $row index]: no $name column"
            }
        }
    }
}

# largest move of the held differential from just after the hold edge to
# the evaluation
proc adc::hold_droop {rows} {
    require_columns $rows {hold_early hold_eval}
    set worst {}
    foreach row $rows {
        set droop [expr {[dict get $row hold_eval] - [dict get $row hold_early]}]
        if {$worst eq "" || abs($droop) > abs([dict get $worst droop])} {
            set worst [dict create index [expr {int([dict get $row index])}] droop $droop early [dict get $row hold_early] late [dict get $row hold_eval]]
        }
    }
    return $worst
}

# Each fine signal at the evaluation against its DC value for the same held
# input, referred to vd through the DC slope of the fine signal nearest its
# crossing, from the copy's values at the held input and step volts of vd
# above it.
proc adc::dynamic_error {rows step} {
    variable lsb
    set names {}
    for {set k 0} {$k < 16} {incr k} {
        lappend names fine$k dc$k up$k
    }
    require_columns $rows $names
    if {![string is double -strict $step] || $step <= 0} {
        error "'$step' is not a step of vd"
    }
    set worst {}
    foreach row $rows {
        set index [expr {int([dict get $row index])}]
        set nearest 0
        for {set k 1} {$k < 16} {incr k} {
            if {abs([dict get $row dc$k]) < abs([dict get $row dc$nearest])} {
                set nearest $k
            }
        }
        set gain [expr {abs([dict get $row up$nearest] - [dict get $row dc$nearest]) / $step}]
        if {$gain == 0} {
            error "pair sample $index: fine signal $nearest has no slope at its crossing"
        }
        for {set k 0} {$k < 16} {incr k} {
            set transient [dict get $row fine$k]
            set static [dict get $row dc$k]
            set error [expr {($transient - $static) / $gain / $lsb}]
            if {$worst eq "" || abs($error) > abs([dict get $worst error])} {
                set worst [dict create index $index fine $k error $error transient $transient static $static gain $gain nearest $nearest]
            }
        }
    }
    return $worst
}
