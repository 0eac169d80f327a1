.subckt interpolator f0p f1p f2p f3p f0n f1n f2n f3n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vssa

* ring of 32 segments, 5.0 kohm each (390 ohm ends plus 491 ohm/um)
xr0 r0 r1 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr1 r1 r2 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr2 r2 r3 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr3 r3 r4 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr4 r4 r5 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr5 r5 r6 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr6 r6 r7 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr7 r7 r8 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr8 r8 r9 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr9 r9 r10 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr10 r10 r11 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr11 r11 r12 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr12 r12 r13 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr13 r13 r14 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr14 r14 r15 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr15 r15 r16 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr16 r16 r17 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr17 r17 r18 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr18 r18 r19 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr19 r19 r20 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr20 r20 r21 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr21 r21 r22 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr22 r22 r23 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr23 r23 r24 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr24 r24 r25 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr25 r25 r26 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr26 r26 r27 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr27 r27 r28 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr28 r28 r29 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr29 r29 r30 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr30 r30 r31 vssa sky130_fd_pr__res_high_po_0p69 l=9.38
xr31 r31 r0 vssa sky130_fd_pr__res_high_po_0p69 l=9.38

* ring node wire loads, 100 um to the comparator row at 0.08 fF/um
cw_r0 r0 vssa 8f
cw_r1 r1 vssa 8f
cw_r2 r2 vssa 8f
cw_r3 r3 vssa 8f
cw_r4 r4 vssa 8f
cw_r5 r5 vssa 8f
cw_r6 r6 vssa 8f
cw_r7 r7 vssa 8f
cw_r8 r8 vssa 8f
cw_r9 r9 vssa 8f
cw_r10 r10 vssa 8f
cw_r11 r11 vssa 8f
cw_r12 r12 vssa 8f
cw_r13 r13 vssa 8f
cw_r14 r14 vssa 8f
cw_r15 r15 vssa 8f
cw_r16 r16 vssa 8f
cw_r17 r17 vssa 8f
cw_r18 r18 vssa 8f
cw_r19 r19 vssa 8f
cw_r20 r20 vssa 8f
cw_r21 r21 vssa 8f
cw_r22 r22 vssa 8f
cw_r23 r23 vssa 8f
cw_r24 r24 vssa 8f
cw_r25 r25 vssa 8f
cw_r26 r26 vssa 8f
cw_r27 r27 vssa 8f
cw_r28 r28 vssa 8f
cw_r29 r29 vssa 8f
cw_r30 r30 vssa 8f
cw_r31 r31 vssa 8f

* folder output routes, 60 um at 0.08 fF/um
cw_f0p f0p vssa 5f
cw_f1p f1p vssa 5f
cw_f2p f2p vssa 5f
cw_f3p f3p vssa 5f
cw_f0n f0n vssa 5f
cw_f1n f1n vssa 5f
cw_f2n f2n vssa 5f
cw_f3n f3n vssa 5f

.ends
