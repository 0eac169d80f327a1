set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work

# one testbench, its figure read from the last line that names it
proc bench {name figure} {
    global root work
    set binary [file join $work $name.vvp]
    exec iverilog -g2012 -o $binary [file join $root tests $name.sv] [file join $root rtl encoder.sv] 2> [file join $work $name.iverilog.log]
    set output [exec vvp -n $binary]
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        error "$name printed no $figure; see [file join $work $name.log]"
    }
    return $value
}

set mode [lindex $argv 0]
switch -- $mode {
    reset { puts "unknown_outputs = [bench encoder_reset_tb unknown_outputs]" }
    encoder { puts "encoder_failures = [bench encoder_tb failures]" }
    default {
        puts stderr "usage: logic.tcl reset|encoder"
        exit 2
    }
}
