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

.ends
