set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

source [file join $::env(SCRIPTS_DIR) util.tcl]
source [file join $::env(SCRIPTS_DIR) read_liberty.tcl]
read_db [file join $results 6_final.odb]
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# A read_spef without -corner annotates the first corner only.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner [file join $results 6_final.spef]
}
report_parasitic_annotation -report_unannotated

# slack at each corner, derates of the SDC applied
foreach corner $::env(CORNERS) {
    puts "figure setup_$corner [worst_slack -corner $corner -max]"
    puts "figure hold_$corner [worst_slack -corner $corner -min]"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# antenna rule on the routed nets
puts "figure antenna_nets [check_antennas -report_file [file join $reports encoder_antennas.log]]"

# cells
set logic 0
set all 0
foreach instance [[ord::get_db_block] getInsts] {
    incr all
    if {![regexp {__(fill|tapvpwrvgnd|decap)} [[$instance getMaster] getName]]} {
        incr logic
    }
}
puts "figure cells $logic $all"
