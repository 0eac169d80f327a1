.subckt track_hold in out track track_b vdda vssa

* switch
xswitch_p in track_b out vdda sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.6 ps=200.6  $ carries the whole range at ss, 0 C, lag spread about 21 ps
xswitch_n in track out vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ helps below 1.1 V at tt and ff, nearly off at ss

* half-size dummies on the opposite phase
xdummy_p out track out vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.6 ps=100.6
xdummy_n out track_b out vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold capacitor, about 100 fF beside the preamp gates
xhold out vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads
cw_out out vssa 20f  $ 200 um to the 28 preamps
.ends track_hold
