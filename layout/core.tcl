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

proc stub {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc track {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bus {x y1 y2} {
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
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
set unit 27.0
set rows 7
set left -4.0
set right 30.5
set first 1.6
set last 27.0
set vssabus -3.0
set vbnbus -2.0
set outbus 28.0
set top [expr {$rows * $unit + 0.62}]
set bottom -32.6

# middle tracks: vssa, s0 to s3, then the folder outputs in ring order
# (outp0 to outp3, outn0 to outn3) on narrow, spaced tracks and buses. With each
# folder's outp and outn side by side, their coupling of about 25 fF slowed the
# fine signals to a 1 ns time constant.
proc midtrack {base j} {
    if {$j < 5} {return [expr {$base + 4.8 + 0.8 * $j}]}
    return [expr {$base + 8.0 + 1.1 * ($j - 4)}]
}
proc busx {n} {return [expr {$::outbus + 2.0 * $n}]}
proc gatetrack {base j} {return [expr {$base + 20.6 + 0.8 * $j}]}
proc outindex {folder polarity} {return [expr {$folder + 4 * ($polarity eq "n")}]}

# pair rows: A0 A1 A2 A3 B0 B1 B2 B3 B3 B2 B1 B0 A3 A2 A1 A0 between dummies, so every
# pair of every folder shares the row centroid
set order {}
foreach side {a b} { foreach f {0 1 2 3} { lappend order [list $side $f] } }
set order [concat $order [lreverse $order]]
set tailorder {0 1 2 3 3 2 1 0}

for {set k 0} {$k < $rows} {incr k} {
    set base [expr {$k * $unit}]
    set tailY [expr {$base + 3.0}]
    set pairY [expr {$base + 18.6}]
    set vbnY [expr {$base + 1.3}]

    tapstrip $base $left $right
    via1 $vssabus [expr {$base + 0.31}]
    via2 $vssabus [expr {$base + 0.31}]

    # tracks
    track m2 $vbnY $left $right
    via2 $vbnbus $vbnY
    track m2 [midtrack $base 0] $left $right
    via2 $vssabus [midtrack $base 0]
    for {set j 1} {$j < 5} {incr j} {
        track m2 [midtrack $base $j] $first $last
    }
    for {set n 0} {$n < 8} {incr n} {
        track m2 [midtrack $base [expr {5 + $n}]] $first [expr {[busx $n] + 0.22}] 0.1
        via2 [busx $n] [midtrack $base [expr {5 + $n}]]
    }
    for {set j 0} {$j < 8} {incr j} {
        track m2 [gatetrack $base $j] $left $last
    }

    # input pairs, sources left and drains right
    for {set i 0} {$i < 18} {incr i} {
        set cx [expr {0.8 + $pitch * $i}]
        device pair_${k}_$i pair $cx $pairY
        # row-end dummies: m1 shorts gate, source and drain and runs to the tap strip
        if {$i == 0 || $i == 17} {
            rect m1 [expr {$cx - 0.51}] [expr {$pairY - 1.155}] [expr {$cx + 0.51}] [expr {$pairY + 1.235}]
            stub $cx [expr {$pairY + 1.0}] [expr {$base + $unit + 0.4}]
            continue
        }
        lassign [lindex $order [expr {$i - 1}]] side f
        if {($side eq "a") == ($k % 2 == 0)} {set pol p} else {set pol n}
        set gatej [expr {$side eq "a" ? $f : 4 + $f}]
        set gy [gatetrack $base $gatej]
        stub $cx [expr {$pairY + 1.1}] [expr {$gy + 0.19}]
        via1 $cx $gy
        set sy [midtrack $base [expr {1 + $f}]]
        stub [expr {$cx - 0.395}] [expr {$pairY - 1.0}] [expr {$sy - 0.19}]
        via1 [expr {$cx - 0.395}] $sy
        set dy [midtrack $base [expr {5 + [outindex $f $pol]}]]
        stub [expr {$cx + 0.395}] [expr {$pairY - 1.0}] [expr {$dy - 0.19}]
        via1 [expr {$cx + 0.395}] $dy
    }

    # tails, sources left and drains right
    # Tail centres sit 1.205 um off the pair grid so that their stubs never meet
    # the pair source stubs, which reach down through the same tracks.
    for {set m 0} {$m < 10} {incr m} {
        set cx [expr {0.8 + $pitch * (2 * $m - 1) + 1.205}]
        device tail_${k}_$m tail $cx $tailY
        if {$m == 0 || $m == 9} {
            rect m1 [expr {$cx - 0.76}] [expr {$tailY - 1.235}] [expr {$cx + 0.76}] [expr {$tailY + 1.155}]
            stub $cx [expr {$tailY - 1.0}] [expr {$base + 0.2}]
            continue
        }
        set f [lindex $tailorder [expr {$m - 1}]]
        stub $cx [expr {$tailY - 1.1}] [expr {$vbnY - 0.19}]
        via1 $cx $vbnY
        set vy [midtrack $base 0]
        stub [expr {$cx - 0.645}] [expr {$tailY + 1.0}] [expr {$vy + 0.19}]
        via1 [expr {$cx - 0.645}] $vy
        set sy [midtrack $base [expr {1 + $f}]]
        stub [expr {$cx + 0.645}] [expr {$tailY + 1.0}] [expr {$sy + 0.19}]
        via1 [expr {$cx + 0.645}] $sy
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

# resistor rows: ring segments 0 to 31 between dummies, loads in ring order
# between dummies, output tracks above both
set rpitch 1.5
set ringY -16.94
set loadY -20.0
set ringX 0.0
set loadX [expr {$ringX + 34 * $rpitch + 2.0}]
proc otrack {n} {return [expr {-1.0 - 1.2 * $n}]}
for {set n 0} {$n < 8} {incr n} {
    via2 [busx $n] [otrack $n]
}

proc ringx {s} {return [expr {$::ringX + 0.345 + $::rpitch * ($s + 1)}]}
for {set s -1} {$s <= 32} {incr s} {
    set cx [ringx $s]
    device ring_[expr {$s + 1}] ring $cx $ringY
    if {$s == -1 || $s == 32} {
        rect m1 [expr {$cx - 0.295}] [expr {$ringY - 6.74}] [expr {$cx + 0.295}] [expr {$ringY + 6.74}]
        rect m1 [expr {$cx - 0.295}] $bottom [expr {$cx + 0.295}] [expr {$ringY - 6.0}]
    }
}

# ring straps: even nodes on top, odd nodes below
set topY [expr {$ringY + 5.7}]
set botY [expr {$ringY - 5.7}]
for {set node 1} {$node < 32} {incr node} {
    if {$node % 2 == 0} {set y $topY} else {set y $botY}
    set x1 [ringx [expr {$node - 1}]]
    set x2 [ringx $node]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    pin r$node m1 [expr {($x1 + $x2) / 2}] $y
}
rect m1 [expr {[ringx 0] - 0.295}] [expr {$topY - 0.3}] [expr {[ringx 0] + 0.295}] [expr {$topY + 0.3}]
pin r0 m1 [ringx 0] $topY

# folder outputs to ring nodes and loads
for {set f 0} {$f < 4} {incr f} {
    foreach pol {p n} {
        set n [outindex $f $pol]
        set node [expr {4 * $f + ($pol eq "n" ? 16 : 0)}]
        set y [otrack $n]
        if {$node == 0} {
            foreach s {0 31} {
                stub [ringx $s] [expr {$ringY + 6.0}] [expr {$y - 0.19}]
                via1 [ringx $s] $y
            }
        } else {
            set x [expr {([ringx [expr {$node - 1}]] + [ringx $node]) / 2}]
            stub $x [expr {$topY}] [expr {$y - 0.19}]
            via1 $x $y
        }
        set x [expr {$loadX + 0.345 + $rpitch * ($n + 1)}]
        stub $x [expr {$loadY + 9.0}] [expr {$y - 0.19}]
        via1 $x $y
        set start [expr {$node == 0 ? [ringx 0] : ([ringx [expr {$node - 1}]] + [ringx $node]) / 2}]
        track m2 $y [expr {min($start, [busx $n]) - 0.3}] [expr {$x + 0.3}] 0.1
    }
}

for {set l 0} {$l < 10} {incr l} {
    set cx [expr {$loadX + 0.345 + $rpitch * $l}]
    device load_$l load $cx $loadY
    if {$l == 0 || $l == 9} {
        rect m1 [expr {$cx - 0.295}] $bottom [expr {$cx + 0.295}] [expr {$loadY + 9.8}]
    }
}
set vddY [expr {$loadY - 8.7}]
rect m1 [expr {$loadX + 0.345 + $rpitch}] [expr {$vddY - 0.3}] [expr {$loadX + 0.345 + 8 * $rpitch}] [expr {$vddY + 0.3}]
pin vdda m1 [expr {$loadX + 0.345 + 4.5 * $rpitch}] $vddY

# bottom tap and buses
tapstrip $bottom $left [expr {$loadX + 10 * $rpitch + 0.5}]
via1 $vssabus [expr {$bottom + 0.31}]
via2 $vssabus [expr {$bottom + 0.31}]
bus $vssabus $bottom $top
bus $vbnbus 0.8 [expr {$top - 1.0}]
for {set n 0} {$n < 8} {incr n} {
    bus [busx $n] [expr {[otrack 7] - 0.3}] [expr {[midtrack [expr {($rows - 1) * $unit}] 12] + 0.3}]
}
pin vssa m3 $vssabus [expr {$top / 2}]
pin vbn m3 $vbnbus [expr {$top / 2}]

select top cell
set out [file join [file dirname [file normalize [info script]]] .. build layout core.gds]
file mkdir [file dirname $out]
gds write $out
quit -noprompt
