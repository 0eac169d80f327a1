strongarm comparator: decision time, kickback and noise estimate
.include ../spice/strongarm.spice
.include ../spice/bias.spice

.param vcm=1.2
.param vsmall=2m
.param vlarge=200m
.param rsource=2k
.param tedge=100p

* supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vhalf half 0 {vdd/2}
vpd pd 0 0

* tail bias, on a supply of its own so i(vdda) is the comparator's
vddb vddb 0 {vdd}
xbias pd vbn vddb 0 bias

* clock from an inverter driver, 5 ns reset then 5 ns evaluation
vclksrc clksrc 0 pulse({vdd} 0 5n {tedge} {tedge} {5n-tedge} 10n)
xdrvn clk clksrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvp clk clksrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input, changed 1 ns into each reset phase
* cycles: +small -small +small -small +large -large +small
vsrcp srcp 0 pwl(0 {vcm+vsmall/2}
+ 11n {vcm+vsmall/2} {11n+tedge} {vcm-vsmall/2}
+ 21n {vcm-vsmall/2} {21n+tedge} {vcm+vsmall/2}
+ 31n {vcm+vsmall/2} {31n+tedge} {vcm-vsmall/2}
+ 41n {vcm-vsmall/2} {41n+tedge} {vcm+vlarge/2}
+ 51n {vcm+vlarge/2} {51n+tedge} {vcm-vlarge/2}
+ 61n {vcm-vlarge/2} {61n+tedge} {vcm+vsmall/2})
vsrcn srcn 0 pwl(0 {vcm-vsmall/2}
+ 11n {vcm-vsmall/2} {11n+tedge} {vcm+vsmall/2}
+ 21n {vcm+vsmall/2} {21n+tedge} {vcm-vsmall/2}
+ 31n {vcm-vsmall/2} {31n+tedge} {vcm+vsmall/2}
+ 41n {vcm+vsmall/2} {41n+tedge} {vcm-vlarge/2}
+ 51n {vcm-vlarge/2} {51n+tedge} {vcm+vlarge/2}
+ 61n {vcm+vlarge/2} {61n+tedge} {vcm-vsmall/2})
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}

xdut inp inn clk q qb done vbn vdda 0 strongarm

* loads: encoder input gates and the done tree
xloadqn qload q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqp qload q vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadqbn qbload qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqbp qbload qb vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloaddn doneload done 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloaddp doneload done vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* linearised preamplifier and latch input pair for the noise estimate
* The preamplifier repeats the cell's stage in its bias, and the latch pair
* repeats the cell's sizes with the tail on and the integration nodes held
* 0.2 V below vdd, about halfway through their integration swing.
vdm dm 0 dc 0 ac 1
elinp linp lcm dm 0 0.5
elinn linn lcm dm 0 -0.5
vlcm lcm 0 {vcm}
xlampp lln linp lamptail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlampn llp linn lamptail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlneutp llp linp llp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlneutn lln linn lln 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlamptail1 lamptail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlamptail2 lamptail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlloadp vddb llp 0 sky130_fd_pr__res_high_po_0p69 l=40
xlloadn vddb lln 0 sky130_fd_pr__res_high_po_0p69 l=40
vltail ltailgate 0 {vdd}
vlxp lxp 0 {vdd-0.2}
vlxn lxn 0 {vdd-0.2}
vsensep lxp lxpd 0
vsensen lxn lxnd 0
xlinp lxpd llp ltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlinn lxnd lln ltail 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltail ltail ltailgate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
hdiffp nout nmid vsensep 1
hdiffn nmid 0 vsensen -1

.control
save v(nout) v(clk) v(done) v(q) v(qb) v(inp) v(inn) v(srcp) v(srcn) v(half) v(xdut.xp) v(xdut.xn) i(vdda)
tran 5p 75n

let vh = v(half)[0]
let vd0 = 2*vh

* decision and reset timing per cycle
compose large values 0 0 0 0 1 1 0
compose expect values 1 0 1 0 1 0 1
let t_decide_small = 0
let t_decide_large = 0
let t_reset = 0
let decision_errors = 0
let k = 0
repeat 7
  let n = k + 1
  let tclk = -1
  let tdone = -1
  let tclkfall = -1
  let tdonefall = -1
  meas tran tclk when v(clk)=$&vh rise=$&n
  meas tran tdone when v(done)=$&vh rise=$&n
  meas tran tclkfall when v(clk)=$&vh fall=$&n
  meas tran tdonefall when v(done)=$&vh fall=$&n
  if tclk < 0 | tdone < 0 | tclkfall < 0 | tdonefall < 0
    let decision_errors = decision_errors + 1
  end
  let td = tdone - tclk
  if large[k] = 0
    if td > t_decide_small
      let t_decide_small = td
    end
  else
    if td > t_decide_large
      let t_decide_large = td
    end
  end
  if tdonefall - tclkfall > t_reset
    let t_reset = tdonefall - tclkfall
  end

  * q at the end of evaluation and at the end of the following reset
  let tend = 10n*k + 9.8n
  let thold = 10n*k + 14.8n
  let qend = -1
  let qhold = -1
  meas tran qend find v(q) at=$&tend
  meas tran qhold find v(q) at=$&thold
  if (qend > vh) <> expect[k] | (qhold > vh) <> expect[k]
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end

* kickback, peak disturbance at either input
let kickp = abs(v(inp) - v(srcp))
let kickn = abs(v(inn) - v(srcn))
let kickd = abs(v(inp) - v(inn) - v(srcp) + v(srcn))
let kick_se = 0
let kick_diff = 0
let k = 0
repeat 7
  let tfrom = 10n*k + 4n
  let tto = 10n*k + 10.9n
  let kp = -1
  let kn = -1
  let kd = -1
  meas tran kp max kickp from=$&tfrom to=$&tto
  meas tran kn max kickn from=$&tfrom to=$&tto
  meas tran kd max kickd from=$&tfrom to=$&tto
  if kp < 0 | kn < 0 | kd < 0
    let decision_errors = decision_errors + 1
  end
  if kp > kick_se
    let kick_se = kp
  end
  if kn > kick_se
    let kick_se = kn
  end
  if kd > kick_diff
    let kick_diff = kd
  end
  let k = k + 1
end

* integration time, first cycle
* Integration ends when xp has fallen by about one nfet threshold and the
* cross-coupled pair takes over.
let tint = -1
let vint = vd0 - 0.45
meas tran tint when v(xdut.xp)=$&vint fall=1
let tclk = -1
meas tran tclk when v(clk)=$&vh rise=1
let tint = tint - tclk
if tint <= 0 | tclk < 0
  let decision_errors = decision_errors + 1
end

* supply current per comparator
let iavg = -1
meas tran iavg avg i(vdda) from=5n to=75n
if iavg > 0
  let decision_errors = decision_errors + 1
end

let t_decide_ps = t_decide_small*1e12
let t_decide_large_ps = t_decide_large*1e12
let t_reset_ps = t_reset*1e12
let t_int_ps = tint*1e12
let kickback_mv = kick_se*1e3
let kickback_diff_mv = kick_diff*1e3
let i_avg_ua = -iavg*1e6
echo "t_decide_ps = $&t_decide_ps"
echo "t_decide_large_ps = $&t_decide_large_ps"
echo "t_reset_ps = $&t_reset_ps"
echo "t_int_ps = $&t_int_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "i_avg_ua = $&i_avg_ua"
echo "decision_errors = $&decision_errors"

* noise estimate over the bandwidth of the integration window
* An integrator open for a time t has a noise bandwidth of 1/(2 t).
let fbw = 1/(2*tint)
save all
noise v(nout) vdm dec 50 1e5 $&fbw
setplot noise2

* preamplifier gain and bandwidth into the latch pair
* The output noise over the window is referred to the input through the
* low-frequency gain, since the preamplifier's pole lies inside the window.
ac dec 50 1e6 1e11
let again = abs(v(llp) - v(lln))
let tgain = abs(v(nout))
let amp_gain = -1
let amp_f3 = -1
let total_gain = -1
meas ac amp_gain find again at=1e6
meas ac total_gain find tgain at=1e6
let noise_uv_rms = noise2.onoise_total / total_gain * 1e6
echo "noise_uv_rms = $&noise_uv_rms"
let corner = amp_gain / sqrt(2)
meas ac amp_f3 when again=$&corner fall=1
let amp_tau_ps = 1e12 / (2 * 3.14159265 * amp_f3)
echo "amp_gain = $&amp_gain"
echo "amp_tau_ps = $&amp_tau_ps"
.endc

.end
