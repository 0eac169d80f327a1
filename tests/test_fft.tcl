source [file join $here .. scripts fft.tcl]
set cases [file join $here cases]
set spectrum_folder [file join $here .. build test_fft]
file mkdir $spectrum_folder

proc sine_record {count bin amplitude {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$offset + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 0.3)}]
    }
    return $values
}

# Uniform draws from a fixed linear congruential sequence, shifted and scaled to
# zero mean and exactly the given standard deviation.
proc noise_record {count sigma} {
    set state 12345
    set draws {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend draws [expr {$state / 2147483648.0 - 0.5}]
    }
    set mean [expr {[tcl::mathop::+ {*}$draws] / $count}]
    set square 0.0
    foreach draw $draws {
        set square [expr {$square + ($draw - $mean) ** 2}]
    }
    set scale [expr {$sigma / sqrt($square / $count)}]
    lmap draw $draws {expr {($draw - $mean) * $scale}}
}

proc add_records {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# known tone
check "tone power and bin" {
    set result [fft::sndr [add_records [sine_record 256 37 10.0 32.0] [noise_record 256 0.01]]]
    list [dict get $result bin] [near [dict get $result signal] 50.0 1.5]
} "37 ok"
check "tone of amplitude 1 in its bin" {
    set powers [fft::powers [sine_record 64 5 1.0]]
    list [near [lindex $powers 5] 0.5 1e-9] [near [lindex $powers 4] 0 1e-9] [near [lindex $powers 6] 0 1e-9]
} "ok ok ok"
check "DC is left out of the noise" {
    set clean [fft::sndr [add_records [sine_record 256 37 10.0] [noise_record 256 0.1]] 37]
    set shifted [fft::sndr [add_records [sine_record 256 37 10.0 32.0] [noise_record 256 0.1]] 37]
    near [dict get $shifted sndr_db] [dict get $clean sndr_db] 1e-6
} ok
check "one spur sets SFDR and SNDR" {
    set result [fft::sndr [add_records [sine_record 512 11 10.0] [sine_record 512 33 1.0]]]
    list [dict get $result spur_bin] [near [dict get $result sfdr_db] 20.0 1e-6] [near [dict get $result sndr_db] 20.0 1e-6]
} "33 ok ok"

# noise floor, 20 codes of amplitude over 0.5 codes rms, 29.03 dB
check "known noise floor" {
    set result [fft::sndr [add_records [sine_record 1024 101 20.0 32.0] [noise_record 1024 0.5]] 101]
    near [dict get $result sndr_db] [expr {10 * log10(200 / 0.25)}] 0.5
} ok
check "noise four times the power costs 6 dB" {
    set quiet [fft::sndr [add_records [sine_record 1024 101 20.0] [noise_record 1024 0.5]] 101]
    set loud [fft::sndr [add_records [sine_record 1024 101 20.0] [noise_record 1024 1.0]] 101]
    near [expr {[dict get $quiet sndr_db] - [dict get $loud sndr_db]}] 6.02 0.1
} ok

# ideal 6-bit converter, full-scale tone at the bench's bin
check "ideal 6-bit quantised tone" {
    set codes [lmap value [sine_record 1024 503 31.999 32.0] {expr {min(63, max(0, int(floor($value))))}}]
    set result [fft::sndr $codes 503]
    list [near [dict get $result sndr_db] 37.9 1.0] [near [dict get $result enob] 6.0 0.17]
} "ok ok"

# spectrum
check "spectrum of a full-scale tone" {
    set rows [fft::spectrum [sine_record 1024 503 32.0 32.0] 32.0 100e6]
    set row [lindex $rows 503]
    list [llength $rows] [near [lindex $row 1] 49.12109375e6 1.0] [near [lindex $row 2] 0.0 1e-6] [expr {[lindex $rows 502 2] < -150}]
} "513 ok ok 1"
check "spectrum file reads back" {
    set path [file join $spectrum_folder spectrum.txt]
    fft::write_spectrum $path [fft::spectrum [sine_record 16 3 8.0 32.0] 32.0 100e6]
    lassign [adc::read_table $path spectrum] header rows
    list [llength $rows] [dict get [lindex $rows 3] frequency] [dict get [lindex $rows 3] dbfs]
} "9 1.875e+07 -12.041"

# bad records
check "length not a power of two" {fft::sndr [sine_record 1000 101 20.0]} "error: a record of 1000 values: its length must be a power of two"
check "empty record" {fft::sndr {}} "error: a record of 0 values*"
check "value not a number" {fft::sndr {1 2 x 4}} "error: value 2 of the record, 'x', is not a number"
check "signal bin out of range" {fft::sndr [sine_record 16 3 1.0] 8} "error: signal bin '8' is not between 1 and 7"
check "constant record has no tone" {fft::sndr [lrepeat 16 32]} "error: no power in the signal bin 1"

# codes files
check "codes read" {lindex [fft::read_codes $cases/fft_codes_good.txt 1 4] 0} "40 48 56 48"
check "missing codes file" {fft::read_codes $cases/fft_no_such_codes.txt 0 4} "error: *fft_no_such_codes.txt: no such file"
check "truncated codes file" {fft::read_codes $cases/fft_codes_truncated.txt 0 4} "error: *fft_codes_truncated.txt: truncated (no end line)"
check "short record in a codes file" {fft::read_codes $cases/fft_codes_good.txt 4 4} "error: *fft_codes_good.txt: no row 6, where rows 4 to 7 are needed"
check "code with a fraction" {fft::read_codes $cases/fft_codes_fraction.txt 0 4} "error: *fft_codes_fraction.txt: row 3 has code '56.5'"
