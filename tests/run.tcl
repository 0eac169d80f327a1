set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

proc check {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got '$result', expected '$expected'"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value"}
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
