source [file join [file dirname [file normalize [info script]]] adc.tcl]

namespace eval fft {}

proc fft::power_of_two {count} {
    expr {$count >= 2 && ($count & ($count - 1)) == 0}
}

# radix-2, decimation in time, on a real record
proc fft::transform {values} {
    set count [llength $values]
    if {![power_of_two $count]} {
        error "a record of $count values: its length must be a power of two"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "value $index of the record, '$value', is not a number"
        }
        incr index
    }

    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set j [expr {($j << 1) | (($i >> $bit) & 1)}]
        }
        lset real $j [expr {double([lindex $values $i])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set a $k} {$a < $count} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# mean-square power of each one-sided bin, 0 to count/2, so that a sine of
# amplitude A in a bin of its own reads A^2/2
proc fft::powers {values} {
    lassign [transform $values] real imaginary
    set count [llength $values]
    set half [expr {$count / 2}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set power [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / double($count) ** 2}]
        if {$k > 0 && $k < $half} {
            set power [expr {2.0 * $power}]
        }
        lappend result $power
    }
    return $result
}

# Signal bin against every other bin but DC, for a coherent record taken with a
# rectangular window, so the tone must not leak. Without a bin the largest wins.
proc fft::sndr {values {bin {}}} {
    set powers [powers $values]
    set half [expr {[llength $powers] - 1}]
    if {$bin eq ""} {
        set bin 1
        for {set k 2} {$k <= $half} {incr k} {
            if {[lindex $powers $k] > [lindex $powers $bin]} {
                set bin $k
            }
        }
    } elseif {![string is integer -strict $bin] || $bin < 1 || $bin >= $half} {
        error "signal bin '$bin' is not between 1 and [expr {$half - 1}]"
    }
    set signal [lindex $powers $bin]
    set noise 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $bin} {
            continue
        }
        set power [lindex $powers $k]
        set noise [expr {$noise + $power}]
        if {$power > $spur} {
            set spur $power
            set spur_bin $k
        }
    }
    if {$signal <= 0} {
        error "no power in the signal bin $bin"
    }
    if {$noise <= 0} {
        error "no power outside the signal bin, so the SNDR is not defined"
    }
    set sndr [expr {10.0 * log10($signal / $noise)}]
    dict create bin $bin signal $signal noise $noise spur_bin $spur_bin \
        sndr_db $sndr sfdr_db [expr {10.0 * log10($signal / $spur)}] \
        enob [expr {($sndr - 1.76) / 6.02}]
}

# bin, frequency and power against a full-scale sine of the given amplitude
# A bin of no power at all is written at -200 dBFS.
proc fft::spectrum {values amplitude rate} {
    set full [expr {$amplitude ** 2 / 2.0}]
    set count [llength $values]
    set rows {}
    set k 0
    foreach power [powers $values] {
        set level [expr {$power > 0 ? max(-200.0, 10.0 * log10($power / $full)) : -200.0}]
        lappend rows [list $k [expr {$k * $rate / $count}] $level]
        incr k
    }
    return $rows
}

proc fft::write_spectrum {path rows} {
    set channel [open $path w]
    puts $channel "niata-fold spectrum"
    puts $channel "count [llength $rows]"
    puts $channel "columns index frequency dbfs"
    foreach row $rows {
        lassign $row k frequency level
        puts $channel [format "%d %.6g %.3f" $k $frequency $level]
    }
    puts $channel end
    close $channel
}

# codes of rows first to first + count - 1 of a codes file
proc fft::read_codes {path first count} {
    lassign [adc::read_table $path codes] header rows
    set found [dict create]
    foreach row $rows {
        dict set found [expr {int([dict get $row index])}] $row
    }
    set codes {}
    set samples {}
    for {set index $first} {$index < $first + $count} {incr index} {
        if {![dict exists $found $index]} {
            error "$path: no row $index, where rows $first to [expr {$first + $count - 1}] are needed"
        }
        set row [dict get $found $index]
        set code [dict get $row code]
        if {![string is integer -strict $code] || $code < 0 || $code >= $adc::codes} {
            error "$path: row $index has code '$code'"
        }
        lappend codes $code
        lappend samples $row
    }
    return [list $codes $samples]
}
