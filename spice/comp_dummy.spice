.subckt comp_dummy inp inn vdda vssa

* strongarm input pair as it sits in reset
* The drains are held at vdda like the precharged integration nodes, and the
* off tail leaves the sources floating just below the gates, as in the real cell.
* The pair must stay equal to the strongarm input pair, or the dummied preamps
* settle faster than the five that drive comparators.
xinp vdda inp tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn vdda inn tail vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
