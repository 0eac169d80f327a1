bias start-up from zero and after power-down

* KLU gave the same figures as the default solver at tt; this deck runs no
* .noise, which KLU would break.
.options klu
.include ../spice/bias.spice

* supply ramp from zero for both copies
.param trise=20n
vsa vdda_a 0 dc {vdd} pwl(0 0 10n 0 {10n+trise} {vdd})
vsb vdda_b 0 dc {vdd} pwl(0 0 10n 0 {10n+trise} {vdd})

* copy a wakes with the supply, copy b is held in power-down until 150 ns
vpda pda_src 0 dc 0
vpdb pdb_src 0 dc 0 pwl(0 0 10n 0 {10n+trise} {vdd} 150n {vdd} 150.2n 0)
rpda pda_src pda 1k
rpdb pdb_src pdb 1k

xbiasa pda vbna vdda_a 0 bias
xbiasb pdb vbnb vdda_b 0 bias

* tail gates on vbn, 112 in the preamplifiers and 56 in the folders
vtaila taila 0 0.3
vtailb tailb 0 0.3
xloada taila vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=168
xloadb tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=168

.control
save vbna vbnb vsa#branch vsb#branch
op
set vref_s = $&v(vbna)
set vrefb_s = $&v(vbnb)
set iref_s = $&vsa#branch

tran 0.05n 400n uic

let vref = $vref_s
let vrefb = $vrefb_s
let iref = -$iref_s

* settling, last time outside a band of 1 percent
let outa = abs(v(vbna) - vref) gt 0.01 * vref
let outb = abs(v(vbnb) - vref) gt 0.01 * vref
let ta = vecmax(outa * time) - 30e-9
let tb = vecmax(outb * time) - 150.1e-9

* final value and ripple over the last 100 ns
meas tran enda avg v(vbna) from=300n to=400n
meas tran endb avg v(vbnb) from=300n to=400n
meas tran ppa pp v(vbna) from=300n to=400n
meas tran ppb pp v(vbnb) from=300n to=400n

* power-down current of copy b before release
meas tran ipdb avg vsb#branch from=100n to=150n

let t_settle_ns = ta * 1e9
if tb > ta
  let t_settle_ns = tb * 1e9
end
let erra = abs(enda - vref) / vref
let errb = abs(endb - vref) / vref
let ripple = ppa / vref
if ppb > ppa
  let ripple = ppb / vref
end

let started = 1
if vref < 0.5
  let started = 0
end
if abs(vrefb - vref) > 1e-3
  let started = 0
end
if erra > 0.01
  let started = 0
end
if errb > 0.01
  let started = 0
end
if ripple > 1e-3
  let started = 0
end
if t_settle_ns > 250
  let started = 0
end

let vbn_v = vref
let i_bias_ua = iref * 1e6
let i_pd_ua = -ipdb * 1e6
echo "vbn_v = $&vbn_v"
echo "i_pd_ua = $&i_pd_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "t_settle_ns = $&t_settle_ns"
echo "started = $&started"
.endc
.end
