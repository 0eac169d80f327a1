set logic [file join $here .. scripts logic.tcl]

check "encoder testbench has no failure" {exec tclsh $logic encoder} "encoder_failures = 0"
check "encoder reset leaves no unknown output" {exec tclsh $logic reset} "unknown_outputs = 0"
check "logic script refuses an unknown mode" {exec tclsh $logic nonsense} "error: usage:*"
check "encoder bench around the model has no failure" {exec tclsh $logic bench} "failures = 0"
check "logic all prints both figures" {exec tclsh $logic all} "failures = 0\nunknown_outputs = 0"
