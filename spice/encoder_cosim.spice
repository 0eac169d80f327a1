.subckt encoder_logic clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 range0 range1 dout0 dout1 dout2 dout3 dout4 dout5 ovr vddd vssd

* The encoder runs as logic through d_cosim and draws nothing from vddd. The
* bridges switch at vdd/2 with explicit delays.
ain [range1 range0 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pd clk] [d_range1 d_range0 d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_pd d_clk] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aencoder [d_range1 d_range0 d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_pd d_clk] [d_ovr d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] null encoder
.model encoder d_cosim simulation="$ROOT/build/cosim/encoder_cosim.so"
aout [d_ovr d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] [ovr dout5 dout4 dout3 dout2 dout1 dout0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
