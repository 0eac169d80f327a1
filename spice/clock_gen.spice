.subckt clock_gen clk pd done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13 done14 done15 done16 done17 done18 done19 done20 track track_b latch clk_enc vdda vssa

* every pfet is 0.25 um long because at 0.15 um it leaks about 0.1 uA/um at ff, 100 C

* power-down inverter
xpd_inv_p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_inv_n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock gate at the pin
* pd reaches the gate only while the gated clock is low, so a release during a
* high phase waits for the next whole one and power-down never cuts one short.
xclk_gate_pa clk_gated_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclk_gate_pb clk_gated_b enable vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclk_gate_na clk_gated_b clk clk_gate_s vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclk_gate_nb clk_gate_s enable vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wider than the clk device, to win back the latches' load on clk

* gate enable, set while clk and pd are low, cleared while pd is high and the gated clock is low
* Outputs of these set-reset latches stay still while pd is high, so the
* running clock draws nothing from vdda in power-down.
xenable_set_pa enable_set_s pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_set_pb enable_set clk enable_set_s vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small on clk, to leave the hold edge as it was
xenable_set_na enable_set clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_set_nb enable_set pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_clear_pa enable_clear_s pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_clear_pb enable_clear enc1 enable_clear_s vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_clear_na enable_clear enc1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_clear_nb enable_clear pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_b_pa enable_b_s enable vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_b_pb enable_b enable_set enable_b_s vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_b_na enable_b enable_set vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_b_nb enable_b enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_pa enable_s enable_clear vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the 18 um clock gate
xenable_pb enable enable_b enable_s vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenable_na enable enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_nb enable enable_clear vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* run, set and cleared on the rising edges of clk that follow a change of enable
* run enables the comparator clock and the return to track, so the first cycle
* after a release starts with a hold and the last one before power-down ends whole.
xrun_set_pa run_set_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_set_pb run_set_b enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_set_na run_set_b clk run_set_s vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_set_nb run_set_s enable vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_pa run_clear_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_pb run_clear_b enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_pc run_clear_b run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_na run_clear_b clk run_clear_s1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_nb run_clear_s1 enable_b run_clear_s2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_clear_nc run_clear_s2 run vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_pa run run_set_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_pb run run_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_na run run_set_b run_s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_nb run_s run_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_pa run_b run_clear_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_pb run_b run vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_na run_b run_clear_b run_b_s vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrun_b_nb run_b_s run vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* encoder clock
xenc1_p enc1 clk_gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xenc1_n enc1 clk_gated_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenc2_p enc2 enc1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenc2_n enc2 enc1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenc3_p clk_enc enc2 vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xenc3_n clk_enc enc2 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comparator clock
xlatch_gate_pa latch_b0 clk_gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_gate_pb latch_b0 run vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_gate_na latch_b0 clk_gated_b latch_gate_s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_gate_nb latch_gate_s run vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch1_p latch1 latch_b0 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlatch1_n latch1 latch_b0 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch2_p latch_b2 latch1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlatch2_n latch_b2 latch1 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch3_p latch latch_b2 vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 21 comparator clock pins and the row wire
xlatch3_n latch latch_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* timeout
xtimeout_r latch1 timeout vssa sky130_fd_pr__res_high_po_0p35 l=12  $ about 14 kohm with 53 fF, 1.3 to 2.6 ns from clk over corners
xtimeout_c timeout vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xtimeout_reset timeout latch_b2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimeout_inv_p timeout_b timeout vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtimeout_inv_n timeout_b timeout vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* done tree
xgroup0_pa group0_b done0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup0_pb group0_b done1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup0_pc group0_b done2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup0_na group0_b done0 group0_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup0_nb group0_s1 done1 group0_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup0_nc group0_s2 done2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup1_pa group1_b done3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup1_pb group1_b done4 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup1_pc group1_b done5 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup1_na group1_b done3 group1_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup1_nb group1_s1 done4 group1_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup1_nc group1_s2 done5 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup2_pa group2_b done6 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup2_pb group2_b done7 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup2_pc group2_b done8 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup2_na group2_b done6 group2_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup2_nb group2_s1 done7 group2_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup2_nc group2_s2 done8 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup3_pa group3_b done9 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup3_pb group3_b done10 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup3_pc group3_b done11 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup3_na group3_b done9 group3_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup3_nb group3_s1 done10 group3_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup3_nc group3_s2 done11 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup4_pa group4_b done12 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup4_pb group4_b done13 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup4_pc group4_b done14 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup4_na group4_b done12 group4_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup4_nb group4_s1 done13 group4_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup4_nc group4_s2 done14 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup5_pa group5_b done15 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup5_pb group5_b done16 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup5_pc group5_b done17 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup5_na group5_b done15 group5_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup5_nb group5_s1 done16 group5_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup5_nc group5_s2 done17 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup6_pa group6_b done18 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup6_pb group6_b done19 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup6_pc group6_b done20 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgroup6_na group6_b done18 group6_s1 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup6_nb group6_s1 done19 group6_s2 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgroup6_nc group6_s2 done20 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xthird0_pa third0_s1 group0_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird0_pb third0_s2 group1_b third0_s1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird0_pc third0 group2_b third0_s2 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird0_na third0 group0_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird0_nb third0 group1_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird0_nc third0 group2_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird1_pa third1_s1 group3_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird1_pb third1_s2 group4_b third1_s1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird1_pc third1 group5_b third1_s2 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthird1_na third1 group3_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird1_nb third1 group4_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird1_nc third1 group5_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xthird2_p third2 group6_b vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xthird2_n third2 group6_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xall_done_pa all_done_b third0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xall_done_pb all_done_b third1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xall_done_pc all_done_b third2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xall_done_na all_done_b third0 all_done_s1 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xall_done_nb all_done_s1 third1 all_done_s2 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xall_done_nc all_done_s2 third2 vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* back to track when all decided or timed out, and always in power-down
xgo_pa go all_done_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_pb go timeout_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_pc go run vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_na go all_done_b go_s1 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_nb go_s1 timeout_b go_s2 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgo_nc go_s2 run vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold while clk is high and until go
xhold_pa hold clk_gated_b vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ single pfet, so the hold edge is one gate after the clock gate
xhold_pb hold go vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold_na hold clk_gated_b hold_s vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold_nb hold_s go vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* track_b, two stages
xtrack_b1_p track_b1 hold vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtrack_b1_n track_b1 hold vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtrack_b2_p track_b track_b1 vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.25 ad=34.8 as=34.8 pd=240.6 ps=240.6  $ two 100 um switch pfets and two nfet dummies
xtrack_b2_n track_b track_b1 vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* track, three stages sized to meet track_b within 20 ps
xtrack1_p track1 hold vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtrack1_n track1 hold vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrack2_p track2 track1 vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
xtrack2_n track2 track1 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtrack3_p track track2 vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ two switch nfets and two 50 um pfet dummies
xtrack3_n track track2 vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* wire loads
cw_track track vssa 20f  $ 200 um to the track-and-hold pair
cw_track_b track_b vssa 20f  $ 200 um to the track-and-hold pair
cw_latch latch vssa 60f  $ 600 um along the comparator row
cw_clk_enc clk_enc vssa 30f  $ 300 um to the encoder
.ends clock_gen
