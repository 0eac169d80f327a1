.subckt preamp inp inn ta tb outp outn vbn vdda vssa

* input pair against tap a
* W=8 keeps the tail near 0.27 V with the gate at 1.0 V at ss, 1.62 V, 0 C.
xinp outn inp taila vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xta outp ta taila vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap b against input pair
xtb outn tb tailb vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn outp inn tailb vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* neutralisers on the held inputs, off
* Each carries two overlaps to the opposite output, so half the input
* device's width cancels its drain overlap at every corner, and the held
* value no longer follows the outputs' settling.
xneutp outp inp outp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xneutn outn inn outn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails, two 10 uA units a pair
* One unit a pair left the output pole near 0.85 ns with a comparator input on
* the node, so the current was doubled and the loads cut to keep the gain.
xtaila1 taila vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaila2 taila vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailb1 tailb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailb2 tailb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, 15.1 kohm (390 ohm ends plus 491 ohm/um), wide for matching
xloadp top outp vssa sky130_fd_pr__res_high_po_0p69 l=30
xloadn top outn vssa sky130_fd_pr__res_high_po_0p69 l=30

* common-mode drop, 2.5 kohm at 40 uA
* It holds a fully steered output 0.1 V below vdda, so the folder pair on it
* stays saturated at 1.62 V.
xloadc vdda top vssa sky130_fd_pr__res_high_po_0p35 l=1.72

* route to the folding core, 60 um at 0.08 fF/um
cw_outp outp vssa 5f
cw_outn outn vssa 5f

.ends
