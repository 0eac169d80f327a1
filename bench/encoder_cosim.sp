encoder through d_cosim with verilator

.param tedge=100p

* clock and power-down
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {5n-tedge} 10n)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} 12n {vdd} {12n+tedge} 0 147n 0 {147n+tedge} {vdd})
rpd pd_src pd 100

* comparator levels, one set per clock from 30 ns, changed between rising edges
* sets: 0, 31, 32, 63, 17, 46, below range, above range, above range with
* range[1] wrong, 40
vfine0 fine0_src 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rfine0 fine0_src fine0 100
vfine1 fine1_src 0 pwl(0 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rfine1 fine1_src fine1 100
vfine2 fine2_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rfine2 fine2_src fine2 100
vfine3 fine3_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd})
rfine3 fine3_src fine3 100
vfine4 fine4_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd})
rfine4 fine4_src fine4 100
vfine5 fine5_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd})
rfine5 fine5_src fine5 100
vfine6 fine6_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd})
rfine6 fine6_src fine6 100
vfine7 fine7_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 120n 0 120.1n {vdd})
rfine7 fine7_src fine7 100
vfine8 fine8_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 120n 0 120.1n {vdd})
rfine8 fine8_src fine8 100
vfine9 fine9_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rfine9 fine9_src fine9 100
vfine10 fine10_src 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
rfine10 fine10_src fine10 100
vfine11 fine11_src 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0)
rfine11 fine11_src fine11 100
vfine12 fine12_src 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0)
rfine12 fine12_src fine12 100
vfine13 fine13_src 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0)
rfine13 fine13_src fine13 100
vfine14 fine14_src 0 pwl(0 0 70n 0 70.1n {vdd} 100n {vdd} 100.1n 0)
rfine14 fine14_src fine14 100
vfine15 fine15_src 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0)
rfine15 fine15_src fine15 100
vcoarse0 coarse0_src 0 pwl(0 0 40n 0 40.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rcoarse0 coarse0_src coarse0 100
vcoarse1 coarse1_src 0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rcoarse1 coarse1_src coarse1 100
vcoarse2 coarse2_src 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
rcoarse2 coarse2_src coarse2 100
vrange0 range0_src 0 pwl(0 0 30n 0 30.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
rrange0 range0_src range0 100
vrange1 range1_src 0 pwl(0 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)
rrange1 range1_src range1 100

* bridges and the encoder
ain [range1 range0 coarse2 coarse1 coarse0 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pd clk] [d_range1 d_range0 d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_pd d_clk] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aencoder [d_range1 d_range0 d_coarse2 d_coarse1 d_coarse0 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_pd d_clk] [d_ovr d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] null encoder
.model encoder d_cosim simulation="$ROOT/build/cosim/encoder_cosim.so"
aout [d_ovr d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] [ovr dout5 dout4 dout3 dout2 dout1 dout0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
vhalf half 0 {vdd/2}

.control
save v(half) v(ovr) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 50p 150n

let vh = v(half)[0]
let errors = 0

* one check per set, 22 ns after it is applied, and three with pd or the
* start-up mask in force
compose checktime values 10n 40n 149n 52n 62n 72n 82n 92n 102n 112n 122n 132n 142n
compose wantcode values 0 0 0 0 31 32 63 17 46 0 63 63 40
compose wantovr values 0 0 0 0 0 0 0 0 0 1 1 1 0
let k = 0
repeat 13
  let t = checktime[k]
  let code = 0
  let weight = 1
  let bit = 0
  repeat 6
    let level = -1
    meas tran level find v(dout$&bit) at=$&t
    if level < 0
      let errors = errors + 1
    end
    if level > vh
      let code = code + weight
    end
    let weight = 2*weight
    let bit = bit + 1
  end
  let flag = -1
  meas tran flag find v(ovr) at=$&t
  if flag < 0
    let errors = errors + 1
  end
  if code <> wantcode[k] | (flag > vh) <> wantovr[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "code_errors = $&errors"
.endc

.end
