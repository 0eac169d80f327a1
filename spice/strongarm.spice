.subckt strongarm inp inn clk q qb done vbn vdda vssa

* input preamplifier
* It keeps the latch's reset and evaluation kicks off the ring, and divides
* the latch's offset by its gain of about 3.5.
xampp ln inp amptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 3.2 um2, a light load on the ring
xampn lp inn amptail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xneutp lp inp lp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off, its two overlaps cancel the drain overlap of xampp
xneutn ln inn ln vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptail1 amptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two 10 uA units, as in the preamps
xamptail2 amptail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampload_p vdda lp vssa sky130_fd_pr__res_high_po_0p69 l=40  $ 20.0 kohm, 0.2 V below vdda
xampload_n vdda ln vssa sky130_fd_pr__res_high_po_0p69 l=40
cw_lp lp vssa 2f  $ 25 um to the latch
cw_ln ln vssa 2f

* tail, short for a fast start, most of the clk load
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, small for a light load on the preamplifier
xinp xp lp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn xn ln tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled pairs
* W=4 L=0.3 regenerates about 40 % faster than W=2 L=0.5 at ss_cold, and the
* preamplifier divides the offset it adds.
xlatchnp op on xp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatchnn on op xn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

xlatchpp op on vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatchpn on op vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge, minimum size to keep the clk load small
xpreop op clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreon on clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprexp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprexn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Logic pfets are drawn at l=0.2 or longer because at l=0.15 their off current
* was 0.52 uA per comparator in reset at ff_hot, against 1 nA now.
* The sr latch is driven through inverters because a latch gate on op or on
* loads it by the stored state, and that hysteresis exceeded 2 mV.
xbufpn sp op vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufpp sp op vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufnn sn on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufnp sn on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch, q = nor(sn, qb)
xqn1 q sn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 qmid sn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 q qb qmid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sr latch, qb = nor(sp, q)
xqbn1 qb sp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp1 qbmid sp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp2 qb q qbmid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* done = nand(op, on)
* Two stacks in opposite order give op and on equal loads, so the gate adds
* no systematic offset.
xdonepp done op vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdonepn done on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdonenp1 done op donemid1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonenn1 donemid1 on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonenn2 done on donemid2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonenp2 donemid2 op vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
