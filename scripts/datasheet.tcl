set here [file dirname [file normalize [info script]]]
source [file join $here adc.tcl]
source [file join $here mc_report.tcl]
package require json
package require csv

namespace eval sheet {
    variable root [file dirname $here]
    variable corners {tt ss_cold ss_hot ff_hot}
}

proc sheet::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file; run the sign-off first (make test)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# [[spec]] rows of a configuration and the files it includes
proc sheet::rows {config} {
    variable root
    set text [slurp [file join $root $config]]
    set rows {}
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set rows [rows $included]
    }
    set parts [split [regsub -all {(?n)^\[\[spec\]\]$} $text "\x01"] "\x01"]
    foreach part [lrange $parts 1 end] {
        set part [lindex [split [regsub -all {(?n)^\[} $part "\x02\["] "\x02"] 0]
        set row [dict create stretch false min "" max "" corners ""]
        foreach line [split $part \n] {
            if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        lappend rows $row
    }
    return $rows
}

# worst value of each row, its corner and netlist, from spec/values.csv
proc sheet::values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [string map {\r ""} [slurp $path]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

proc sheet::worst {entries row} {
    set best ""
    foreach entry $entries {
        lassign $entry where value
        if {![string is double -strict $value]} {
            continue
        }
        if {$best eq ""} {
            set best $entry
            continue
        }
        set current [lindex $best 1]
        if {[dict get $row max] ne "" && $value > $current} {
            set best $entry
        } elseif {[dict get $row max] eq "" && [dict get $row min] ne "" && $value < $current} {
            set best $entry
        }
    }
    return $best
}

proc sheet::pending {} {
    variable root
    set items [dict create]
    foreach line [split [slurp [file join $root signoff pending]] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason] && ![string match #* $key]} {
            dict set items $key $reason
        }
    }
    return $items
}

proc sheet::limit {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "at most [dict get $row max]"
    }
    return "[join $parts { and }] [dict get $row unit]"
}

# where a row's figure comes from
proc sheet::source {row netlist} {
    if {$netlist eq "layout"} {
        return "extracted core"
    }
    switch -- [lindex [split [dict get $row figure] .] 0] {
        typ - conv - thresholds - wake {
            return "transistors, extracted core, other blocks schematic"
        }
        pd - power {
            return "transistors, extracted core, routed encoder cells, other blocks schematic"
        }
        sndr { return "model, from block benches with the extracted core" }
        agree { return "model against transistors, extracted core" }
        logic { return "RTL, Icarus" }
        flow { return "routed netlist, OpenROAD" }
        encoder_cosim { return "RTL in d_cosim" }
        default { return "schematic" }
    }
}

# the worst value, or the range for a row with both bounds, and its corner
proc sheet::result {entries row} {
    set numbers [lmap entry $entries {lindex $entry 1}]
    set unit [lindex $entries 0 2]
    if {[llength [lsort -unique -real $numbers]] == 1 && [llength $entries] > 1} {
        return [list "[number [lindex $numbers 0]] $unit" every]
    }
    if {[dict get $row min] ne "" && [dict get $row max] ne ""} {
        set sorted [lsort -real -index 1 $entries]
        lassign [lindex $sorted 0] low_where low
        lassign [lindex $sorted end] high_where high
        return [list "[number $low] ($low_where) to [number $high] ($high_where) $unit" ""]
    }
    lassign [worst $entries $row] where value
    return [list "[number $value] $unit" $where]
}

proc sheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {int(round($value))}]
    }
    return [format %.4g $value]
}

proc sheet::figure {path name} {
    set text [slurp $path]
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "$path: no $name in it"
    }
    return $value
}

proc sheet::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? {*} : { }}] - $cell"
            set first 0
        }
    }
    return [join $lines \n]
}

# plots

proc sheet::gnuplot {script} {
    set channel [open |[list gnuplot 2>@ stderr] w]
    puts $channel $script
    close $channel
}

proc sheet::linearity_plot {run path} {
    variable corners
    set data [file join [file dirname $path] linearity.dat]
    set channel [open $data w]
    foreach corner $corners {
        set folder [file join $run spec thresholds $corner]
        lassign [adc::read_table [file join $folder crossings.txt] crossings] header rows
        set crossings [adc::column $rows crossing]
        set slopes [adc::column $rows slope]
        lassign [adc::read_table [file join $folder offsets.txt] offsets] header rows
        set found [adc::thresholds $crossings $slopes [adc::column $rows vos]]
        set step [expr {([lindex $found end] - [lindex $found 0]) / 62.0}]
        puts $channel "# $corner"
        for {set k 1} {$k < 63} {incr k} {
            set dnl [expr {([lindex $found $k] - [lindex $found $k-1]) / $step - 1.0}]
            set inl [expr {([lindex $found $k] - [lindex $found 0]) / $step - $k}]
            puts $channel "$k $dnl $inl"
        }
        puts $channel "\n"
    }
    close $channel
    set plots {}
    set index 0
    foreach corner $corners {
        lappend plots "'$data' index $index using 1:2 with steps title 'DNL $corner'"
        incr index
    }
    set index 0
    foreach corner $corners {
        lappend plots "'$data' index $index using 1:3 with lines dashtype 2 title 'INL $corner'"
        incr index
    }
    gnuplot "set terminal pngcairo size 640,360 font ',9' noenhanced
set output '$path'
set xlabel 'code'
set ylabel 'LSB'
set xrange \[0:63\]
set key outside right
set grid
plot [join $plots {, }]"
    file delete $data
}

proc sheet::spectrum_plot {run path} {
    set source [file join $run spec sndr tt spectrum.txt]
    lassign [adc::read_table $source spectrum] header rows
    set data [file join [file dirname $path] spectrum.dat]
    set channel [open $data w]
    foreach row $rows {
        puts $channel "[expr {[dict get $row frequency] / 1e6}] [dict get $row dbfs]"
    }
    close $channel
    gnuplot "set terminal pngcairo size 640,300 font ',9' noenhanced
set output '$path'
set xlabel 'frequency (MHz)'
set ylabel 'dBFS'
set yrange \[-100:5\]
set grid
plot '$data' using 1:(-100):(0):(\$2 + 100) with vectors nohead notitle"
    file delete $data
}

proc sheet::wake_plot {run path} {
    set source [file join $run spec wake tt samples.txt]
    lassign [adc::read_table $source samples {vdd release}] header rows
    set vdd [dict get $header vdd]
    set release [dict get $header release]
    set data [file join [file dirname $path] wake.dat]
    set channel [open $data w]
    foreach row $rows {
        puts $channel "[expr {([dict get $row t_out] - $release) * 1e9}] [adc::code $row $vdd] [adc::ideal_code [dict get $row vd]]"
    }
    close $channel
    gnuplot "set terminal pngcairo size 640,300 font ',9' noenhanced
set output '$path'
set xlabel 'time after pd falls (ns)'
set ylabel 'code'
set yrange \[-2:65\]
set grid
plot '$data' using 1:2 with linespoints title 'dout at tt', '$data' using 1:3 with lines dashtype 2 title 'ideal code'"
    file delete $data
}

proc sheet::write {run core out plots} {
    variable root
    variable corners
    set report [json::json2dict [slurp [file join $run report.json]]]
    set core_report [json::json2dict [slurp [file join $core report.json]]]
    set values [values $run]
    set core_values [values $core]
    set pending [pending]

    set lines {}
    lappend lines "niata-fold datasheet" "====================" ""
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "an unknown commit"
    }
    lappend lines "This file is generated by ``make datasheet`` (``scripts/datasheet.tcl``) from the sign-off\
run of ``make test`` on commit $commit, whose verdicts were [dict get $report verdict] for the\
converter and [dict get $core_report verdict] for the drawn core. Edit the generator, not this file." ""

    lappend lines "niata-fold is a 6-bit, 100 MS/s folding and interpolating ADC hard macro in SKY130 for an\
on-die supply-droop monitor. A differential track-and-hold samples vd = vinp − vinn on the rising\
clock edge, 28 preamplifiers on a 64-unit reference ladder and four folders fold the held value four\
times over full scale, a resistive ring interpolates sixteen fine signals, and 21 StrongARM\
comparators feed a SystemVerilog encoder. The code appears on ``dout`` two clocks after the sample." ""

    lappend lines "Pins" "----" ""
    lappend lines [table {pin direction function} {
        {"vinp, vinn" "analog in" "differential input, vd from −0.4 V to +0.4 V (12.5 mV a code), common mode 1.15 V to 1.25 V"}
        {"refp, refn" "analog in" "reference, 1.6 V and 0.8 V, about 95 µA through the ladder"}
        {clk in "100 MHz sample clock, sampled on the rising edge"}
        {pd in "power-down, high asleep"}
        {"dout[5:0]" out "code, two clocks after the sample, 0 while asleep"}
        {ovr out "vd beyond full scale, code clamped to 0 or 63"}
        {"vdda, vssa" supply "analog supply, 1.62 V to 1.98 V"}
        {"vddd, vssd" supply "encoder supply"}
    }] ""

    lappend lines "Operating conditions" "--------------------" ""
    lappend lines "The macro is specified from 1.62 V to 1.98 V and 0 C to 100 C at 100 MS/s. Every bench drives\
refp and refn through 20 Ω each, the inputs and the clock through 50 Ω with 100 ps edges. The input\
common mode must lie between 1.15 V and 1.25 V, so a single-ended divided rail needs a differential\
driver. The corners are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, 0 C, high passives), ss_hot (slow,\
1.62 V, 100 C, high passives) and ff_hot (fast, 1.98 V, 100 C, low passives)." ""

    lappend lines "Wake-up" "-------" ""
    set wake [worst [dict get $values wake] [dict create max 200 min ""]]
    lappend lines "pd is released asynchronously, and the clock gate passes the first whole high phase of clk\
after it. The bias settles, the encoder masks its first three captures, and the first code within\
1 LSB of the input came [format %.1f [lindex $wake 1]] ns after pd fell at [lindex $wake 0], the slowest\
corner of the wake bench (whole converter, extracted core). The host discards 20 clocks (200 ns)\
after pd falls, because ``dout`` may show codes far from the input until then. With the clock\
stopped while pd is high, the comparators keep their last decision." ""
    if {[file exists [file join $plots datasheet_wake.png]]} {
        lappend lines ".. image:: datasheet_wake.png" ""
    }

    lappend lines "Results" "-------" ""
    lappend lines "Each row gives the worst value over its corners and the corner where it fell (a row with two\
bounds gives its range), and the netlist it came from. A row marked listed is not met and stands in\
``signoff/pending`` with its reason and attempts." ""
    set table_rows {}
    foreach pair [list [list signoff/niata-fold.toml $values niata-fold] [list signoff/core.toml $core_values core]] {
        lassign $pair config config_values name
        foreach row [rows $config] {
            set row_name [dict get $row name]
            set label $row_name
            if {[dict get $row stretch] eq "true"} {
                append label " (stretch)"
            }
            if {$name eq "core"} {
                set label "core: $label"
            }
            if {![dict exists $config_values $row_name]} {
                set reason "not run"
                if {[dict exists $pending "$name:spec:$row_name"]} {
                    set reason "not run, listed"
                }
                lappend table_rows [list $label [limit $row] $reason "" ""]
                continue
            }
            lassign [result [dict get $config_values $row_name] $row] text where
            if {[dict exists $pending "$name:spec:$row_name"]} {
                append text ", missed and listed"
            }
            set netlist [lindex [dict get $config_values $row_name] 0 3]
            lappend table_rows [list $label [limit $row] $text $where [source $row $netlist]]
        }
    }
    lappend lines [table {row limit result corner source} $table_rows] ""

    lappend lines "Linearity" "---------" ""
    lappend lines "DNL and INL against code at each corner, from the threshold bench with the extracted core\
(front-end crossings from a slow ramp plus each comparator's offset, endpoint line)." ""
    lappend lines ".. image:: datasheet_linearity.png" ""

    lappend lines "Aperture delay" "--------------" ""
    lappend lines "The conversion bench fits the delay of the hold nodes behind the input over the last 1.2 ns of\
every track phase, through the bench's 50 Ω sources, and judges each sample at the effective\
sampling instant." ""
    set aperture_rows {}
    foreach corner $corners {
        set path [file join $run spec conv $corner command.log]
        lappend aperture_rows [list $corner "[figure $path aperture_ps] ps"]
    }
    lappend lines [table {corner "aperture delay"} $aperture_rows] ""

    lappend lines "Mismatch" "--------" ""
    set samples [lmap path [mc::samples [file join $run spec thresholds]] {mc::sample $path}]
    lappend lines "Over the [llength $samples] fixed-seed mismatch samples of the threshold bench at ss_cold (whole\
front end and comparators as transistors, extracted core), the figures were distributed as below\
(``tclsh scripts/mc_report.tcl``). The specification judges DNL and INL at the nominal corners only." ""
    set mc_rows {}
    foreach {key name} {dnl_lsb "max |DNL| (LSB)" inl_lsb "max |INL| (LSB)" least_step_mv "least threshold step (mV)" i_frontend_ua "front-end current (µA)" min_slope "least fine-signal gain"} {
        lassign [mc::spread [lmap sample $samples {dict get $sample $key}]] least middle largest
        lappend mc_rows [list $name [format %.4g $least] [format %.4g $middle] [format %.4g $largest]]
    }
    lappend lines [table {figure least median greatest} $mc_rows] ""
    set free [llength [lsearch -all -exact [lmap sample $samples {dict get $sample free}] 1]]
    lappend lines "$free of [llength $samples] samples had no missing code." ""

    lappend lines "Dynamic performance, model" "--------------------------" ""
    lappend lines "The SNDR comes from the timed real-number model (``model/niata_fold.sv``) with a coherent tone\
near 49 MHz, 1,024 samples, and parameters from block benches run at the same corner. Its\
comparator noise is an estimate from ``.noise``, since ngspice has no periodic noise analysis.\
The spectrum below is the model's at tt." ""
    lappend lines ".. image:: datasheet_spectrum.png" ""

    lappend lines "Area" "----" ""
    set figures [dict get $core_report figures]
    lappend lines "The drawn folding core (four folders and the interpolation ring) is\
[format %.0f [dict get $figures core.area_um2]] µm² with [format %.0f [dict get $figures core.wiring_fF]] fF\
of extracted wiring capacitance. The other blocks are not drawn yet, so the macro's area is not\
known." ""
    lappend lines ".. image:: core_layout.png" ""

    lappend lines "Not run or not met" "------------------" ""
    lappend lines "Every row not met and every part not built stands in ``signoff/pending``, which CI prints:" ""
    dict for {key reason} $pending {
        lappend lines "* ``$key``: $reason"
    }
    lappend lines ""
    lappend lines "Not run in the sign-off: the crossed corners of ``doc/corners.rst`` (``make crossed``), the\
conversion at the limits of the input common mode (``make conv_common_mode``) and 256 tone samples\
through the transistors against the model (``make dynamic``); their recorded results are in\
``doc/``. The blocks other than the folding core are simulated as schematics with estimated wire\
loads." ""

    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[info script] eq $::argv0} {
    lassign $argv run core out
    if {$run eq ""} {
        set run build/signoff/niata-fold
        set core build/signoff/core
        set out doc/datasheet.rst
    }
    set plots [file dirname $out]
    if {[catch {
        sheet::linearity_plot $run [file join $plots datasheet_linearity.png]
        sheet::spectrum_plot $run [file join $plots datasheet_spectrum.png]
        sheet::wake_plot $run [file join $plots datasheet_wake.png]
        sheet::write $run $core $out $plots
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote $out"
}
