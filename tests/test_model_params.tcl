source [file join $here .. scripts model_params.tcl]
set params_folder [file join $here .. build test_model_params]
file mkdir $params_folder

proc params_values {} {
    set values [dict create hold_bandwidth_ghz {1.5} hold_edge_ps {290} hold_memory {0.0004} \
        comparator_noise_uv {348} decision_ps {639} decision_large_ps {322} wake_ns {66}]
    dict set values pedestal {{-0.4 -0.0003} {-0.2 -0.0001} {0 0} {0.2 0.0001} {0.4 0.0003}}
    dict set values settle_tau_ns [lmap m [lsearch -all [lrepeat 16 x] x] {list $m 0.41}]
    dict set values offset [lmap m [lsearch -all [lrepeat 16 x] x] {list $m -0.0012}]
    set rows {}
    for {set k 1} {$k <= 64} {incr k} {
        lappend rows [list $k [expr {($k - 32) * 0.0125}] 1.93]
    }
    dict set values threshold $rows
    dict set values coarse {{16 -0.2} {32 0} {48 0.2}}
    dict set values range {{0 -0.4} {64 0.4}}
    return $values
}

proc params_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc params_case {name text} {
    global params_folder
    set path [file join $params_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# hold memory from the alternating-order gain and the pedestal's slope
check "no memory and a flat pedestal hold the whole step" {
    params::hold_memory 1.0 {{-0.4 0.001} {0 0.001} {0.4 0.001}}
} 0.0
check "hold memory of a gain of 0.98" {
    near [params::hold_memory 0.98 {{-0.4 0} {0.4 0}}] [expr {0.02 / 1.98}] 1e-12
} ok
check "pedestal slope taken out of the gain" {
    near [params::hold_memory 0.99 {{-0.4 0.004} {0.4 -0.004}}] 0.0 1e-12
} ok
check "pedestal slope has its sign" {
    expr {[params::hold_memory 1.0 {{-0.4 -0.004} {0.4 0.004}}] > 0}
} 1
check "hold memory needs both ends" {params::hold_memory 0.99 {{-0.4 0} {0 0}}} "error: no pedestal at -0.4 V and +0.4 V"


# writer and reader
check "parameter file round trip" {
    set path [file join $params_folder good.txt]
    params::write $path tt [params_values]
    set values [params::load $path]
    list [dict get $values corner] [llength [dict get $values threshold]] [lindex [dict get $values threshold] 63] [lindex [split [params_text $path] \n] 4]
} "tt 64 {64 0.4 1.93} {hold_memory 0.0004}"
check "missing figure writes nothing" {
    set path [file join $params_folder missing.txt]
    file delete $path
    set result [catch {params::write $path tt [dict remove [params_values] wake_ns]} message]
    list $result $message [file exists $path]
} "1 {no wake_ns for the parameter file} 0"
check "short row count refused" {
    params::write [file join $params_folder short.txt] tt [dict replace [params_values] offset [lrange [dict get [params_values] offset] 1 end]]
} "error: 15 offset rows where 16 are needed"
check "not a number refused" {
    params::write [file join $params_folder nan.txt] tt [dict replace [params_values] decision_ps nan]
} "error: decision_ps: 'nan' is not a number"
check "unknown key refused" {
    params::write [file join $params_folder unknown.txt] tt [dict replace [params_values] jitter_ps 1]
} "error: jitter_ps is not a key of the parameter file"

check "truncated file" {
    set text [params_text [file join $params_folder good.txt]]
    params::load [params_case truncated.txt [string range $text 0 [string last end $text]-1]]
} "error: *truncated.txt: truncated (no end line)"
check "garbled value" {
    set text [params_text [file join $params_folder good.txt]]
    params::load [params_case garbled.txt [string map {"wake_ns 66" "wake_ns 6x6"} $text]]
} "error: *garbled.txt:30: '6x6' is not a number"
check "text after the end" {
    params::load [params_case after.txt "[params_text [file join $params_folder good.txt]]wake_ns 66\n"]
} "error: *after.txt:*: text after the end line"
