* supplies through their wiring
vsupa supa 0 {vdd}
rsupa supa vdda 0.2
vsupd supd 0 {vdd}
rsupd supd vddd 0.2
vgnda vssa 0 0
vgndd vssd 0 0
csupa vdda vssa 1n
csupd vddd vssd 1n

* reference from a buffered source
vrefp refp_src 0 1.6
rrefp refp_src refp 20
vrefn refn_src 0 0.8
rrefn refn_src refn 20
crefp refp vssa 100p
crefn refn vssa 100p

* clock with 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* inputs through 50 ohm around the common mode
binp inp_src 0 v={vcm + v(vd_src)/2}
binn inn_src 0 v={vcm - v(vd_src)/2}
rinp inp_src vinp 50
rinn inn_src vinn 50

xadc vinp vinn refp refn clk pd dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda vssa vddd vssd niata_fold

* output loads
cdout0 dout0 vssd 10f
cdout1 dout1 vssd 10f
cdout2 dout2 vssd 10f
cdout3 dout3 vssd 10f
cdout4 dout4 vssd 10f
cdout5 dout5 vssd 10f
covr ovr vssd 10f
