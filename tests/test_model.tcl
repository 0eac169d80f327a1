source [file join $here .. scripts model.tcl]
set cases [file join $here cases]
set model_logic [file join $here .. scripts logic.tcl]
set model_scratch [file join [model::work] tests]
file mkdir $model_scratch

proc model_rows {params waveform {seed 1} {reference {1.6 0.8}}} {
    global cases model_scratch
    set codes [file join $model_scratch [file rootname $params]_[file rootname $waveform]_$seed.txt]
    model::run [file join $cases $params] [file join $cases $waveform] $codes $seed $reference
    lassign [adc::read_table $codes codes] header rows
    return $rows
}

# codes from sample 10 on, after the wake-up and the masked captures
proc model_settled {params waveform {seed 1} {reference {1.6 0.8}}} {
    lmap row [lrange [model_rows $params $waveform $seed $reference] 10 end] {dict get $row code}
}

# known answers
check "model ramp reads every code in order, each the ideal code of its input" {
    set rows [model_rows ideal_params.txt model_ramp.txt]
    set codes [adc::column $rows code]
    set wrong 0
    foreach row $rows {
        if {[dict get $row code] != [adc::ideal_code [dict get $row vd]]} {
            incr wrong
        }
    }
    foreach row [lrange $rows 10 end] {
        if {[dict get $row ovr] != (abs([dict get $row vd]) > 0.4)} {
            incr wrong
        }
    }
    list [llength $rows] $wrong [llength [lsort -unique $codes]] [expr {$codes eq [lsort -integer $codes]}]
} "295 0 64 1"
check "model DC at code 40.5 reads 40 after the wake-up" {
    lmap row [lrange [model_rows ideal_params.txt model_dc.txt] 0 7] {format %d/%d [dict get $row code] [dict get $row ovr]}
} "0/0 0/1 0/1 0/1 0/1 0/1 40/0 40/0"
check "model DC at code 40.5 holds 40" {lsort -unique [model_settled ideal_params.txt model_dc.txt]} 40

# A release in a high phase of clk waits for the next rising edge (55 ns), the
# bias for 66 ns and the encoder for three captures. Power-down clears dout at once.
check "model follows pd through the clock gate, the wake-up and the encoder" {
    set pairs [lmap row [model_rows ideal_params.txt model_pd.txt] {format %d/%d [dict get $row code] [dict get $row ovr]}]
    list [lsearch -all -exact $pairs 40/0] [lsearch -all -exact [lrange $pairs 0 31] 0/1]
} "{11 32 33 34 35 36 37 38 39 40 41} {6 7 8 9 10 27 28 29 30 31}"

# Sampled 290 ps after the edge through a 105 ps pole, so 1.853 LSB later on
# a ramp of 1 LSB in 100 ps.
check "model samples a steep ramp at code 40.5 as 42" {
    lsort -unique [model_settled ideal_params.txt model_steep.txt]
} 42
check "model pedestal of vd / 8 moves code 40.5 to 41" {
    lsort -unique [model_settled model_params_pedestal.txt model_dc.txt]
} 41

# codes 50.5 and 20.5 in turn: 0.8 and 0.2 of each with a quarter held over,
# 0.133 of the step left at the fine comparators with tau 2.076 ns
check "model hold memory of 0.25 reads 44 and 26" {
    lsort -unique [model_settled model_params_memory.txt model_alternate.txt]
} "26 44"
check "model settling of 2.076 ns reads 46 and 24" {
    lsort -unique [model_settled model_params_settle.txt model_alternate.txt]
} "24 46"
check "model with ideal parameters reads 50 and 20 in turn" {
    lrange [model_settled ideal_params.txt model_alternate.txt] 0 3
} "50 20 50 20"

# decisions due after the next rising edge at 500 MS/s
check "model comparator 3 uV below threshold 41 keeps its decision from code 41.5" {
    lsort -unique [lrange [model_settled ideal_params.txt model_stale.txt] end-19 end]
} 41
check "model comparator 7 uV below threshold 41 decides in time" {
    lsort -unique [lrange [model_settled ideal_params.txt model_decided.txt] end-19 end]
} 40

# a factor of 2 in the reference scaling or the slope
check "model with the reference span doubled reads 36" {
    lsort -unique [model_settled model_params_reference_doubled.txt model_dc.txt]
} 36
check "model with a reference of 0.8 V to 2.4 V reads 36" {
    lsort -unique [model_settled ideal_params.txt model_dc.txt 1 {2.4 0.8}]
} 36
check "model offsets of 15 mV over a slope of 2 read 39" {
    lsort -unique [model_settled model_params_offset_slope2.txt model_dc.txt]
} 39
check "model offsets of 15 mV over a slope of 4 read 40" {
    lsort -unique [model_settled model_params_offset_slope4.txt model_dc.txt]
} 40

# seeded comparator noise 0.1 LSB below a threshold
check "model noise repeats with its seed and changes with another" {
    set first [model_settled model_params_noisy.txt model_dc_near.txt 1]
    set again [model_settled model_params_noisy.txt model_dc_near.txt 1]
    set other [model_settled model_params_noisy.txt model_dc_near.txt 2]
    list [expr {$first eq $again}] [expr {$first ne $other}] [lsort -unique [concat $first $other]]
} "1 1 {40 41}"

# inputs that must stop the model
set model_codes [file join $model_scratch refused.txt]
check "model refuses a garbled parameter file" {
    model::run $cases/model_params_garbled.txt $cases/model_dc.txt $model_codes
} "error: model: *model_params_garbled.txt:31: '0.0O1' is not a number"
check "model refuses a truncated parameter file" {
    model::run $cases/model_params_truncated.txt $cases/model_dc.txt $model_codes
} "error: model: *model_params_truncated.txt:61: truncated, no end line"
check "model refuses a parameter file without wake_ns" {
    model::run $cases/model_params_missing_key.txt $cases/model_dc.txt $model_codes
} "error: model: *model_params_missing_key.txt:115: no wake_ns line*"
check "model refuses a threshold given twice" {
    model::run $cases/model_params_duplicate_key.txt $cases/model_dc.txt $model_codes
} "error: model: *model_params_duplicate_key.txt:52: threshold 5 given twice"
check "model refuses a missing parameter file" {
    model::run $cases/no_such_params.txt $cases/model_dc.txt $model_codes
} "error: model: *no_such_params.txt: no such file"
check "model refuses a garbled waveform file" {
    model::run $cases/ideal_params.txt $cases/model_waveform_garbled.txt $model_codes
} "error: model: *model_waveform_garbled.txt:7: '1.2x5' is not a number"
check "model refuses a truncated waveform file" {
    model::run $cases/ideal_params.txt $cases/model_waveform_truncated.txt $model_codes
} "error: model: *model_waveform_truncated.txt:7: truncated, no end line"
check "model refuses a missing waveform file" {
    model::run $cases/ideal_params.txt $cases/no_such_waveform.txt $model_codes
} "error: model: *no_such_waveform.txt: no such file"
check "model leaves no codes file after a stop" {file exists $model_codes} 0

# the encoder bench stops on its own bad inputs
check "encoder bench refuses a garbled waveform file as a failure" {
    exec tclsh $model_logic bench $cases/encoder_levels_garbled.txt
} "encoder_bench rejected *encoder_levels_garbled.txt, line 41: '1.18y' is not a number\nfailures = 1"
check "encoder bench refuses a truncated waveform file as a failure" {
    exec tclsh $model_logic bench $cases/encoder_levels_truncated.txt
} "encoder_bench rejected *encoder_levels_truncated.txt, line 122: truncated, no end line\nfailures = 1"
check "encoder bench stops on a missing waveform file" {
    exec tclsh $model_logic bench $cases/no_such_waveform.txt
} "error: encoder_bench stopped: *no_such_waveform.txt*"
