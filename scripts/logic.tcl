set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work

set model_sources {model/niata_fold_text.sv model/waveform.sv model/niata_fold.sv}

# One testbench, its figure read from the last line that names it. The binary
# has a private name, so two runs at once do not share it.
proc bench {name figure {sources {}} {plusargs {}}} {
    global root work
    set binary [file join $work $name.[pid].vvp]
    set paths [lmap source [concat $sources [list tests/$name.sv rtl/encoder.sv]] {file join $root $source}]
    set log [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $binary {*}$paths 2> [file join $work $name.iverilog.log]}]} {
        file delete $binary
        error "$name does not compile; see [file join $work $name.iverilog.log]"
    }
    set failed [catch {exec vvp -n $binary {*}$plusargs 2>@1} output]
    file delete $binary
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        set message [lindex [regexp -all -inline -line {^FATAL: \S+:\d+: (.*)$} $output] end]
        if {$message eq ""} {
            set message "vvp failed"
        }
        error "$name stopped: $message; see $log"
    }
    set found [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $found] == 0} {
        error "$name printed no $figure; see $log"
    }
    return [lindex $found end]
}

proc encoder_bench {{waveform {}}} {
    global root model_sources
    if {$waveform eq ""} {
        set waveform [file join $root tests cases encoder_levels.txt]
    }
    set plusargs [list +waveform=[file normalize $waveform] \
                      +niata_fold_params=[file join $root tests cases ideal_params.txt]]

    # A waveform file that the bench rejects is one failed check, with the
    # reader's message. Any other stop is an error.
    if {[catch {bench encoder_bench failures $model_sources $plusargs} result]} {
        if {[regexp {^encoder_bench stopped: (.+?):(\d+): (.*); see } $result -> path line reason]
                && [file normalize $path] eq [file normalize $waveform]} {
            puts "encoder_bench rejected $path, line $line: $reason"
            return 1
        }
        error $result
    }
    return $result
}

set mode [lindex $argv 0]
if {$mode ni {reset encoder bench all}} {
    puts stderr "usage: logic.tcl reset|encoder|bench ?WAVEFORM?|all"
    exit 2
}
if {[catch {
    switch -- $mode {
        reset { puts "unknown_outputs = [bench encoder_reset_tb unknown_outputs]" }
        encoder { puts "encoder_failures = [bench encoder_tb failures]" }
        bench { puts "failures = [encoder_bench [lindex $argv 1]]" }
        all {
            set failures [encoder_bench]
            set unknown [bench encoder_reset_tb unknown_outputs]
            puts "failures = $failures"
            puts "unknown_outputs = $unknown"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
