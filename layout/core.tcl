drc off
snap internal
load core -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.215}] [expr {$y - 0.2}] [expr {$x + 0.215}] [expr {$y + 0.2}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

# m2 to m4 stack; its m3 pad stands alone, so it is grown to the 0.24 um2 minimum area
proc via3 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

proc stub {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc track {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bus {x y1 y2 {layer m3}} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# substrate tap strip, m1 centred 0.31 above its base
proc tapstrip {y x1 x2} {
    rect psd $x1 $y $x2 [expr {$y + 0.62}]
    rect psc [expr {$x1 + 0.2}] [expr {$y + 0.225}] [expr {$x2 - 0.2}] [expr {$y + 0.395}]
    rect li [expr {$x1 + 0.12}] [expr {$y + 0.145}] [expr {$x2 - 0.12}] [expr {$y + 0.475}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.225}] [expr {$x2 - 0.2}] [expr {$y + 0.395}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y + 0.14}] [expr {$x2 - 0.12}] [expr {$y + 0.48}]
}

# devices are placed by the lower left corner of their own bounding box
proc device {name type cx cy} {
    switch $type {
        pair {
            box [expr {$cx - 0.54}]um [expr {$cy - 1.285}]um [expr {$cx - 0.54}]um [expr {$cy - 1.285}]um
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
        }
        tail {
            box [expr {$cx - 0.79}]um [expr {$cy - 1.285}]um [expr {$cx - 0.79}]um [expr {$cy - 1.285}]um
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 2 l 1 nf 1 guard 0 topc 0 botc 1
        }
        ring {
            box [expr {$cx - 0.345}]um [expr {$cy - 6.77}]um [expr {$cx - 0.345}]um [expr {$cy - 6.77}]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l 9.38 guard 0
        }
        load {
            box [expr {$cx - 0.345}]um [expr {$cy - 9.83}]um [expr {$cx - 0.345}]um [expr {$cy - 9.83}]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l 15.5 guard 0
        }
    }
}

# floor plan
set pitch 1.6
set unit 16.0
set rows 7
set left -4.0
set right 37.5
set vssabus -3.0
set vbnbus -2.0
set top [expr {$rows * $unit + 0.62}]

# middle tracks: vssa, then the source, outp and outn tracks, which are cut into
# one short piece for each folder's group
proc midtrack {base j} {return [expr {$base + [lindex {4.8 5.6 6.6 7.6} $j]}]}
proc drainj {polarity} {return [expr {2 + ($polarity eq "n")}]}
proc gatetrack {base j} {return [expr {$base + 11.0 + 0.6 * $j}]}
proc outindex {folder polarity} {return [expr {$folder + 4 * ($polarity eq "n")}]}

# Every folder holds one group of four pieces, A B B A, between dummies, and the
# four groups follow each other along the row, so each output needs only a short
# drain track in every row and one m4 bus up the height. A folder's outp and outn
# buses stand at the two edges of its group, 6.4 um apart, because their coupling
# counts twice. Groups 1 and 3 are flipped, so the buses that meet between two
# groups carry outputs one ring step (45 degrees) apart.
proc groupx {f} {return [expr {2.4 + 8.0 * $f}]}
proc busx {n} {
    set f [expr {$n % 4}]
    set right [expr {($n >= 4) != ($f % 2)}]
    return [expr {[groupx $f] - 0.8 + 6.4 * $right}]
}

for {set k 0} {$k < $rows} {incr k} {
    set base [expr {$k * $unit}]
    set tailY [expr {$base + 3.0}]
    set pairY [expr {$base + 9.0}]
    set vbnY [expr {$base + 1.3}]
    set vssaY [midtrack $base 0]

    tapstrip $base $left $right
    via1 $vssabus [expr {$base + 0.31}]
    via2 $vssabus [expr {$base + 0.31}]
    track m2 $vbnY $left $right
    via2 $vbnbus $vbnY
    track m2 $vssaY $left $right
    via2 $vssabus $vssaY

    # input pairs, sources left and drains right; dummies at the row ends and between groups
    # Each drain track runs from its bus to the farthest drain on it.
    for {set f 0} {$f < 4} {incr f} {
        set drains(p$f) [busx $f]
        set drains(n$f) [busx [expr {$f + 4}]]
    }
    for {set i 0} {$i < 21} {incr i} {
        set cx [expr {0.8 + $pitch * $i}]
        device pair_${k}_$i pair $cx $pairY
        if {$i % 5 == 0} {
            rect m1 [expr {$cx - 0.51}] [expr {$pairY - 1.155}] [expr {$cx + 0.51}] [expr {$pairY + 1.235}]
            stub $cx [expr {$pairY + 1.0}] [expr {$base + $unit + 0.4}]
            continue
        }
        set f [expr {$i / 5}]
        set q [expr {$i % 5}]
        set side [expr {$q == 1 || $q == 4 ? "a" : "b"}]
        if {($side eq "a") == ($k % 2 == 0)} {set pol p} else {set pol n}
        set gy [gatetrack $base [expr {$side eq "a" ? $f : 4 + $f}]]
        stub $cx [expr {$pairY + 1.1}] [expr {$gy + 0.19}]
        via1 $cx $gy
        set sy [midtrack $base 1]
        stub [expr {$cx - 0.395}] [expr {$pairY - 1.0}] [expr {$sy - 0.19}]
        via1 [expr {$cx - 0.395}] $sy
        set dy [midtrack $base [drainj $pol]]
        stub [expr {$cx + 0.395}] [expr {$pairY - 1.0}] [expr {$dy - 0.19}]
        via1 [expr {$cx + 0.395}] $dy
        lappend drains($pol$f) [expr {$cx + 0.395}]
    }

    # tails on a 4 um pitch, two under every group
    # Tail drains sit 0.64 um or more from the pair source stubs, which reach down
    # to the same source track.
    for {set j 0} {$j < 10} {incr j} {
        set cx [expr {-0.4 + 4.0 * $j}]
        device tail_${k}_$j tail $cx $tailY
        if {$j == 0 || $j == 9} {
            rect m1 [expr {$cx - 0.76}] [expr {$tailY - 1.235}] [expr {$cx + 0.76}] [expr {$tailY + 1.155}]
            stub $cx [expr {$tailY - 1.0}] [expr {$base + 0.2}]
            continue
        }
        stub $cx [expr {$tailY - 1.1}] [expr {$vbnY - 0.19}]
        via1 $cx $vbnY
        stub [expr {$cx - 0.645}] [expr {$tailY + 1.0}] [expr {$vssaY + 0.19}]
        via1 [expr {$cx - 0.645}] $vssaY
        set sy [midtrack $base 1]
        stub [expr {$cx + 0.645}] [expr {$tailY + 1.0}] [expr {$sy + 0.19}]
        via1 [expr {$cx + 0.645}] $sy
    }

    # group tracks, bus taps and gate tracks
    for {set f 0} {$f < 4} {incr f} {
        set gx [groupx $f]
        track m2 [midtrack $base 1] [expr {$gx - 0.61}] [expr {$gx + 6.06}] 0.1
        foreach pol {p n} {
            set xs [lsort -real $drains($pol$f)]
            set y [midtrack $base [drainj $pol]]
            track m2 $y [expr {[lindex $xs 0] - 0.22}] [expr {[lindex $xs end] + 0.22}] 0.1
            via3 [busx [outindex $f $pol]] $y
        }
        track m2 [gatetrack $base $f] $left [expr {$gx + 5.1}] 0.1
        track m2 [gatetrack $base [expr {4 + $f}]] $left [expr {$gx + 5.1}] 0.1
    }

    # gate pins at the left end
    for {set f 0} {$f < 4} {incr f} {
        set n [expr {$f + 4 * $k}]
        pin p${n}p m2 [expr {$left + 0.3}] [gatetrack $base $f]
        pin p${n}n m2 [expr {$left + 0.3}] [gatetrack $base [expr {4 + $f}]]
    }
}
tapstrip [expr {$rows * $unit}] $left $right
via1 $vssabus [expr {$rows * $unit + 0.31}]
via2 $vssabus [expr {$rows * $unit + 0.31}]

# Resistor rows. The ring is folded into two rows with node 2 and node 18 at its
# ends. Even nodes face the gap between the rows, so every output node lies there
# and reaches its bus by one short jog.
set rpitch 1.5
set ringX 2.75
set fold 2
set topRow -8.0
set bottomRow -24.0
set loadY -42.5
set bottom [expr {$loadY - 12.6}]
proc ringx {u} {return [expr {$::ringX + $::rpitch * $u}]}

foreach y [list $topRow $bottomRow] name {ringtop ringbottom} {
    for {set u -1} {$u <= 16} {incr u} {
        device ${name}_[expr {$u + 1}] ring [ringx $u] $y
    }
}

# row-end dummies: m1 over both rows runs up to the first tap strip
foreach u {-1 16} {
    set cx [ringx $u]
    rect m1 [expr {$cx - 0.295}] [expr {$bottomRow - 6.74}] [expr {$cx + 0.295}] 0.3
}

# straps, keeping the place of every node
for {set j 1} {$j < 16} {incr j} {
    set node [expr {($fold + $j) % 32}]
    set y [expr {$topRow + ($node % 2 ? 5.7 : -5.7)}]
    set x1 [ringx [expr {$j - 1}]]
    set x2 [ringx $j]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    pin r$node m1 [expr {($x1 + $x2) / 2}] $y
    set place($node) [list [expr {($x1 + $x2) / 2}] top]

    set node [expr {($fold + 16 + $j) % 32}]
    set y [expr {$bottomRow + ($node % 2 ? -5.7 : 5.7)}]
    set x1 [ringx [expr {15 - $j}]]
    set x2 [ringx [expr {16 - $j}]]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    pin r$node m1 [expr {($x1 + $x2) / 2}] $y
    set place($node) [list [expr {($x1 + $x2) / 2}] bottom]
}
foreach node [list $fold [expr {$fold + 16}]] u {0 15} {
    set cx [ringx $u]
    rect m1 [expr {$cx - 0.295}] [expr {$bottomRow + 5.4}] [expr {$cx + 0.295}] [expr {$topRow - 5.4}]
    pin r$node m1 $cx [expr {($topRow + $bottomRow) / 2}]
}

# output jogs, on levels stepping away from their own row, shared where they do not overlap
set levels(top) {}
set levels(bottom) {}
for {set f 0} {$f < 4} {incr f} {
    foreach pol {p n} {
        set n [outindex $f $pol]
        lassign $place([expr {4 * $f + ($pol eq "n" ? 16 : 0)}]) x row
        set x1 [expr {min($x, [busx $n]) - 0.22}]
        set x2 [expr {max($x, [busx $n]) + 0.22}]
        set level 0
        foreach end $levels($row) {
            if {$x1 > $end + 0.3} break
            incr level
        }
        if {$level == [llength $levels($row)]} {lappend levels($row) $x2} else {lset levels($row) $level $x2}
        if {$row eq "top"} {
            set y [expr {$topRow - 6.5 - 0.6 * $level}]
            stub $x [expr {$topRow - 5.7}] [expr {$y - 0.19}]
        } else {
            set y [expr {$bottomRow + 6.5 + 0.6 * $level}]
            stub $x [expr {$bottomRow + 5.7}] [expr {$y + 0.19}]
        }
        via1 $x $y
        via3 [busx $n] $y
        track m2 $y $x1 $x2 0.1
    }
}

# loads on a uniform pitch between dummies, each joined to the bus nearest above it
set loadtap [expr {$loadY + 10.4}]
proc loadx {l} {return [expr {-2.8 + 4.4 * $l}]}
for {set l 0} {$l < 10} {incr l} {
    set cx [loadx $l]
    device load_$l load $cx $loadY
    if {$l == 0 || $l == 9} {
        rect m1 [expr {$cx - 0.295}] $bottom [expr {$cx + 0.295}] [expr {$loadY + 9.8}]
    }
}
set l 1
foreach x [lsort -real [lmap n {0 1 2 3 4 5 6 7} {busx $n}]] {
    stub [loadx $l] [expr {$loadY + 9.0}] $loadtap
    via1 [loadx $l] $loadtap
    via3 $x $loadtap
    track m2 $loadtap [expr {min($x, [loadx $l]) - 0.22}] [expr {max($x, [loadx $l]) + 0.22}] 0.1
    incr l
}
set vddY [expr {$loadY - 8.7}]
rect m1 [loadx 1] [expr {$vddY - 0.3}] [loadx 8] [expr {$vddY + 0.3}]
pin vdda m1 [loadx 4] $vddY

# bottom tap and buses
tapstrip $bottom $left $right
via1 $vssabus [expr {$bottom + 0.31}]
via2 $vssabus [expr {$bottom + 0.31}]
bus $vssabus $bottom $top
bus $vbnbus 0.8 [expr {$top - 1.0}]
foreach pol {p n} {
    for {set f 0} {$f < 4} {incr f} {
        bus [busx [outindex $f $pol]] [expr {$loadtap - 0.2}] [expr {[midtrack [expr {($rows - 1) * $unit}] [drainj $pol]] + 0.2}] m4
    }
}
pin vssa m3 $vssabus [expr {$top / 2}]
pin vbn m3 $vbnbus [expr {$top / 2}]

select top cell
set out [file join [file dirname [file normalize [info script]]] .. build layout core.gds]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
