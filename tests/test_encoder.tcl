set logic [file join $here .. scripts logic.tcl]

check "encoder testbench has no failure" {exec tclsh $logic encoder} "encoder_failures = 0"
check "encoder reset leaves no unknown output" {exec tclsh $logic reset} "unknown_outputs = 0"
check "logic script refuses an unknown mode" {exec tclsh $logic nonsense} "error: usage:*"
