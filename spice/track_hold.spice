.subckt track_hold in out track track_b vdda vssa

* switch
xswitch_p in track_b out vdda sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad=34.8 as=34.8 pd=240.6 ps=240.6  $ carries the whole range at ss, 0 C, 1.02 GHz there with the 28 preamps
xswitch_n in track out vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ helps below 1.1 V at tt and ff, nearly off at ss

* half-size dummies on the opposite phase
* A dummy trimmed to 58 um brought the held gain nearer 1 at ss but cost the
* 128-sample ramp codes 43 and 60 at tt, so it stays at half size.
xdummy_p out track out vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6
xdummy_n out track_b out vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold capacitor, about 50 fF beside the preamp gates
* 5 x 5 um leaves room for the neutralisers' gate area within the bandwidth row.
xhold out vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads
cw_out out vssa 20f  $ 200 um to the 28 preamps
.ends track_hold
