set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow work.tcl]

proc fail {message} {
    puts stderr "encoder flow: $message"
    exit 1
}

# work folder
set work [work_folder $root $argv]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
if {[string first [file normalize $env(FLOW_HOME)]/ $work/] == 0} {
    fail "$work lies in FLOW_HOME"
}

# run
# Yosys's abc hangs under a long TMPDIR. The tools' own settings files go to a
# folder of the run, so that nothing is read from the user's home.
set env(TMPDIR) /tmp
set env(HOME) [file join $work home]
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}
file mkdir $work $env(HOME)
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set log [file join $work flow.log]
if {[catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        NUM_CORES=$env(NUM_CORES) finish > $log 2>@1
}]} {
    fail "the flow stopped, see $log"
}

# figures of the routed database, in a session with the flow's settings
set figures_log [file join $work logs sky130hd encoder base figures.log]
set results [file join $work results sky130hd encoder base]
set reports [file join $work reports sky130hd encoder base]
file delete $figures_log
catch {
    exec make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        RUN_SCRIPT=[file join $root flow figures.tcl] RUN_LOG_NAME_STEM=figures run >> $log 2>@1
}
if {![file exists $figures_log]} {
    fail "the timing and antenna session wrote no $figures_log"
}
set text [slurp $figures_log]

foreach key {setup_slow setup_fast hold_slow hold_fast antenna_nets} {
    if {![regexp -line "^figure $key (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $key in $figures_log"
    }
    set figure($key) $value
}
if {![regexp -line {^figure cells (\d+) (\d+)$} $text -> logic_cells all_cells]} {
    fail "no cell count in $figures_log"
}
foreach key {setup_slow setup_fast hold_slow hold_fast} {
    if {abs($figure($key)) > 1e6} {
        fail "$key is $figure($key): the SDC constrains no path at that corner"
    }
}

# routing violations of the last detailed routing pass
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no $drc_report"
}
set drc [regexp -all -line {^\s*violation type:} [slurp $drc_report]]

set setup [expr {min($figure(setup_slow), $figure(setup_fast))}]
set hold [expr {min($figure(hold_slow), $figure(hold_fast))}]
puts "encoder: $logic_cells cells, $all_cells with tap, decap and fill cells"
puts [format "setup slack: %.3f ns slow, %.3f ns fast" $figure(setup_slow) $figure(setup_fast)]
puts [format "hold slack: %.3f ns slow, %.3f ns fast" $figure(hold_slow) $figure(hold_fast)]
puts "routing: $drc violations, $figure(antenna_nets) nets over the antenna rule"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = [expr {$drc + int($figure(antenna_nets))}]"
