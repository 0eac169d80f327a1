.subckt ladder refp refn pd t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t36 t38 t40 t42 t44 t46 t48 t50 t52 t54 t56 t58 t60 t62 vdda

* power-down switch
* Regular Vt, because in power-down at 1.62 V the gate sits only 20 mV above
* refp and a low-Vt device would leak. W=160 gives 22.6 to 26.5 ohm over corners.
xswitch t64 pd refp vdda sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.6 ps=320.6

* string of 64 units, 130 ohm each at tt, 94 uA from the 0.8 V reference
* The block has no vssa pin, so the string sits over an nwell tied to vdda and
* the bodies and tap wire loads return there.
xr64 t64 t63 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr63 t63 t62 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr62 t62 t61 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr61 t61 t60 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr60 t60 t59 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr59 t59 t58 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr58 t58 t57 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr57 t57 t56 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr56 t56 t55 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr55 t55 t54 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr54 t54 t53 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr53 t53 t52 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr52 t52 t51 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr51 t51 t50 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr50 t50 t49 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr49 t49 t48 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr48 t48 t47 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr47 t47 t46 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr46 t46 t45 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr45 t45 t44 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr44 t44 t43 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr43 t43 t42 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr42 t42 t41 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr41 t41 t40 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr40 t40 t39 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr39 t39 t38 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr38 t38 t37 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr37 t37 t36 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr36 t36 t35 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr35 t35 t34 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr34 t34 t33 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr33 t33 t32 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr32 t32 t31 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr31 t31 t30 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr30 t30 t29 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr29 t29 t28 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr28 t28 t27 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr27 t27 t26 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr26 t26 t25 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr25 t25 t24 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr24 t24 t23 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr23 t23 t22 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr22 t22 t21 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr21 t21 t20 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr20 t20 t19 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr19 t19 t18 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr18 t18 t17 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr17 t17 t16 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr16 t16 t15 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr15 t15 t14 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr14 t14 t13 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr13 t13 t12 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr12 t12 t11 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr11 t11 t10 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr10 t10 t9 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr9 t9 t8 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr8 t8 t7 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr7 t7 t6 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr6 t6 t5 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr5 t5 t4 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr4 t4 t3 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr3 t3 t2 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr2 t2 t1 vdda sky130_fd_pr__res_high_po_5p73 l=1
xr1 t1 refn vdda sky130_fd_pr__res_high_po_5p73 l=1

* tap wire loads, 120 um of met2 to the preamp row at 0.08 fF/um
cw_t2 t2 vdda 10f
cw_t4 t4 vdda 10f
cw_t6 t6 vdda 10f
cw_t8 t8 vdda 10f
cw_t10 t10 vdda 10f
cw_t12 t12 vdda 10f
cw_t14 t14 vdda 10f
cw_t16 t16 vdda 10f
cw_t18 t18 vdda 10f
cw_t20 t20 vdda 10f
cw_t22 t22 vdda 10f
cw_t24 t24 vdda 10f
cw_t26 t26 vdda 10f
cw_t28 t28 vdda 10f
cw_t30 t30 vdda 10f
cw_t32 t32 vdda 10f
cw_t34 t34 vdda 10f
cw_t36 t36 vdda 10f
cw_t38 t38 vdda 10f
cw_t40 t40 vdda 10f
cw_t42 t42 vdda 10f
cw_t44 t44 vdda 10f
cw_t46 t46 vdda 10f
cw_t48 t48 vdda 10f
cw_t50 t50 vdda 10f
cw_t52 t52 vdda 10f
cw_t54 t54 vdda 10f
cw_t56 t56 vdda 10f
cw_t58 t58 vdda 10f
cw_t60 t60 vdda 10f
cw_t62 t62 vdda 10f

.ends
