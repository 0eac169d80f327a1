set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow work.tcl]

proc fail {message} {
    puts stderr "encoder netlist: $message"
    exit 1
}

# SPICE lines with their continuations joined
proc statements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

set work [work_folder $root $argv]
set database [file join $work results sky130hd encoder base 6_final.odb]
if {![file exists $database]} {
    fail "no routed database $database, run flow/encoder.tcl first"
}

# the kit's cells, as masters
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice]
set masters [concat [list [file join $kit sky130_fd_sc_hd.spice]] [lsort [glob [file join $kit sky130_ef_sc_hd__*.spice]]]]
foreach path $masters {
    foreach line [statements [slurp $path]] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pin_count($name) [llength $pins]
        }
    }
}

# every placed instance, fill and tap cells too
set raw [file join $work encoder_raw.cdl]
set script [file join $work encoder_cdl.tcl]
set channel [open $script w]
puts $channel "read_db {$database}"
puts $channel "write_cdl -include_fillers -masters {$masters} {$raw}"
close $channel
file delete $raw
if {[catch {exec openroad -no_init -no_splash -exit $script > [file join $work encoder_cdl.log] 2>@1}] || ![file exists $raw]} {
    fail "write_cdl stopped, see [file join $work encoder_cdl.log]"
}

# ports in the converter's order, supplies on vddd and vssd
set ports {clk pd}
foreach {bus width} {fine 16 coarse 3 range 2} {
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend ports $bus$bit
    }
}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend ports dout$bit
}
lappend ports ovr vddd vssd

proc node {name} {
    if {$name eq "VDD"} {
        return vddd
    }
    if {$name eq "VSS"} {
        return vssd
    }
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> bus bit]} {
        return $bus$bit
    }
    return [regsub -all {[^A-Za-z0-9_]} [string map {\\ "" \[ _ \] ""} $name] _]
}

set instances {}
set found_ports {}
set names {}
foreach line [statements [slurp $raw]] {
    if {[regexp -nocase {^\.subckt\s+encoder\s+(.*)$} $line -> pins]} {
        set found_ports [lmap pin $pins {node $pin}]
    } elseif {[string match X* $line]} {
        set words [regexp -all -inline {\S+} $line]
        set master [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {![info exists pin_count($master)]} {
            fail "instance [lindex $words 0] of $master, which has no kit SPICE"
        }
        if {[llength $nets] != $pin_count($master)} {
            fail "instance [lindex $words 0] has [llength $nets] nets for the $pin_count($master) pins of $master"
        }
        set name x[node [string range [lindex $words 0] 1 end]]
        if {[dict exists $names $name]} {
            fail "two instances map to $name"
        }
        dict set names $name 1
        lappend instances [list $name [lmap net $nets {node $net}] $master]
    }
}
if {[lsort $found_ports] ne [lsort $ports]} {
    fail "the routed block's ports are [lsort $found_ports]"
}
if {[llength $instances] == 0} {
    fail "no instances in $raw"
}

# one net a name
set origin {}
foreach line [statements [slurp $raw]] {
    if {[string match X* $line]} {
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            set mapped [node $net]
            if {[dict exists $origin $mapped] && [dict get $origin $mapped] ne $net} {
                fail "nets $net and [dict get $origin $mapped] both map to $mapped"
            }
            dict set origin $mapped $net
        }
    }
}

set output [file join $work encoder_cells.spice]
set channel [open $output.part w]
# the same name and ports as the cosimulated encoder, so a deck includes one or the other
puts $channel "* routed encoder, [llength $instances] kit cells on vddd and vssd"
puts $channel ".subckt encoder_logic [lrange $ports 0 9]"
puts $channel "+ [lrange $ports 10 19]"
puts $channel "+ [lrange $ports 20 end]"
foreach instance $instances {
    lassign $instance name nets master
    puts $channel "$name $nets $master"
}
puts $channel ".ends encoder_logic"
close $channel
file rename -force $output.part $output
puts "encoder_cells: [llength $instances] instances in $output"
