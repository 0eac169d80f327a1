namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/niata_fold_text.sv model/waveform.sv model/niata_fold.sv model/niata_fold_run.sv rtl/encoder.sv}
}

source [file join $model::root scripts adc.tcl]

proc model::work {} {
    variable root
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file join $env(SIGNOFF_DIR) model]
    } else {
        set folder [file join $root build model]
    }
    file mkdir $folder
    return $folder
}

# Compiled once and again only when a source is newer. The binary is written
# under a private name and renamed, so runs started together never read half
# of one.
proc model::build {} {
    variable root
    variable sources
    set binary [file join [work] niata_fold_run.vvp]
    set paths [lmap source $sources {file join $root $source}]
    set current [file exists $binary]
    foreach path $paths {
        if {![file exists $path]} {
            error "model source $path is missing"
        }
        if {$current && [file mtime $path] >= [file mtime $binary]} {
            set current 0
        }
    }
    if {!$current} {
        set partial $binary.[pid]
        set log [file join [work] iverilog.log]
        if {[catch {exec iverilog -g2012 -o $partial {*}$paths 2> $log}]} {
            file delete $partial
            error "the model does not compile; see $log"
        }
        file rename -force $partial $binary
    }
    return $binary
}

# the model's own message from a stop
proc model::message {output} {
    foreach line [split $output \n] {
        if {[regexp {^FATAL: \S+:\d+: (.*)$} $line -> message]} {
            return $message
        }
    }
    return [string trim $output]
}

proc model::run {params waveform codes {seed 1} {reference {1.6 0.8}}} {
    if {![string is integer -strict $seed] || $seed == 0} {
        error "seed '$seed' is not a nonzero integer"
    }
    lassign $reference refp refn
    if {![string is double -strict $refp] || ![string is double -strict $refn]} {
        error "reference '$reference' is not refp and refn in volts"
    }
    set binary [build]
    file delete $codes
    file mkdir [file dirname [file normalize $codes]]
    set arguments [list +niata_fold_params=[file normalize $params] +niata_fold_waveform=[file normalize $waveform] \
                       +niata_fold_codes=[file normalize $codes] +niata_fold_seed=$seed \
                       +niata_fold_refp=$refp +niata_fold_refn=$refn]
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "model: [message $output]"
    }
    if {![regexp -line {^codes = (\d+)$} $output -> count]} {
        error "model: no codes count in its output"
    }
    lassign [adc::read_table $codes codes] header rows
    if {[llength $rows] != $count} {
        error "model: $count codes reported, [llength $rows] in $codes"
    }
    return $count
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh scripts/model.tcl PARAMS WAVEFORM CODES ?SEED?"
        exit 2
    }
    if {[catch {model::run {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "model: $result codes written"
}
