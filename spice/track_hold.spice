.subckt track_hold in out track track_b vdda vssa

* switch
xswitch_p in track_b out vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6  $ carries the whole range at ss, 0 C, into 28 W=8 preamp gates
xswitch_n in track out vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ helps below 1.1 V at tt and ff, nearly off at ss

* half-size dummies on the opposite phase
xdummy_p out track out vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
xdummy_n out track_b out vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hold capacitor, about 100 fF beside the preamp gates
xhold out vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire loads
cw_out out vssa 20f  $ 200 um to the 28 preamps
.ends track_hold
