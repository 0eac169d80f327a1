.subckt comp_dummy inp inn vbn vdda vssa

* the comparator's input preamplifier, loaded by its latch pair in reset
* The stage must stay equal to the one in strongarm, or the dummied preamps
* settle differently from the five that drive comparators.
xampp ln inp amptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xampn lp inn amptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneutp lp inp lp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xneutn ln inn ln vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptail1 amptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamptail2 amptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampload_p vdda lp vssa sky130_fd_pr__res_high_po_0p69 l=40
xampload_n vdda ln vssa sky130_fd_pr__res_high_po_0p69 l=40
cw_lp lp vssa 2f
cw_ln ln vssa 2f

* latch input pair with its tail off and drains precharged
xinp vdda lp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn vdda ln tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
