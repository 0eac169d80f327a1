niata-fold thresholds from a slow ramp through the front end, with comparator offsets

* KLU gave the same offsets and crossings as the default solver at tt in 103 s
* of analysis against 162 s, most of it the slow ramp; this deck runs no
* .noise, which KLU would break.
.options klu

.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/preamp.spice
.include ../spice/folder.spice
.include ../spice/interpolator.spice
.include ../spice/core.spice
.include ../spice/comp_dummy.spice
.include ../spice/strongarm.spice

.param vcm=1.2

* supplies and references
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.6
vrefn refn_source 0 0.8
rrefp refp_source refp 20
rrefn refn_source refn 20

* tail bias
xbias pd vbn vdda 0 bias

* input ramp, 0.1 mV/ns
* A DC sweep restarts every point with gmin stepping under the hs compatibility
* mode and takes about ten times longer, so vd ramps slowly instead. The lag is
* about 0.1 mV and the same on every path.
vd vd 0 pwl(0 -0.45 9u 0.45)
evinp vinp_source cm_bias vd 0 0.5
evinn vinn_source cm_bias vd 0 -0.5
vcm cm_bias 0 {vcm}
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* ladder
xladder refp refn pd t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t36 t38 t40 t42 t44 t46 t48 t50 t52 t54 t56 t58 t60 t62 vdda ladder

* preamps, n = 0 to 27 at threshold 4n - 16
xpreamp0 vinp vinn t8 t56 p0p p0n vbn vdda 0 preamp
xpreamp1 vinp vinn t10 t54 p1p p1n vbn vdda 0 preamp
xpreamp2 vinp vinn t12 t52 p2p p2n vbn vdda 0 preamp
xpreamp3 vinp vinn t14 t50 p3p p3n vbn vdda 0 preamp
xpreamp4 vinp vinn t16 t48 p4p p4n vbn vdda 0 preamp
xpreamp5 vinp vinn t18 t46 p5p p5n vbn vdda 0 preamp
xpreamp6 vinp vinn t20 t44 p6p p6n vbn vdda 0 preamp
xpreamp7 vinp vinn t22 t42 p7p p7n vbn vdda 0 preamp
xpreamp8 vinp vinn t24 t40 p8p p8n vbn vdda 0 preamp
xpreamp9 vinp vinn t26 t38 p9p p9n vbn vdda 0 preamp
xpreamp10 vinp vinn t28 t36 p10p p10n vbn vdda 0 preamp
xpreamp11 vinp vinn t30 t34 p11p p11n vbn vdda 0 preamp
xpreamp12 vinp vinn t32 t32 p12p p12n vbn vdda 0 preamp
xpreamp13 vinp vinn t34 t30 p13p p13n vbn vdda 0 preamp
xpreamp14 vinp vinn t36 t28 p14p p14n vbn vdda 0 preamp
xpreamp15 vinp vinn t38 t26 p15p p15n vbn vdda 0 preamp
xpreamp16 vinp vinn t40 t24 p16p p16n vbn vdda 0 preamp
xpreamp17 vinp vinn t42 t22 p17p p17n vbn vdda 0 preamp
xpreamp18 vinp vinn t44 t20 p18p p18n vbn vdda 0 preamp
xpreamp19 vinp vinn t46 t18 p19p p19n vbn vdda 0 preamp
xpreamp20 vinp vinn t48 t16 p20p p20n vbn vdda 0 preamp
xpreamp21 vinp vinn t50 t14 p21p p21n vbn vdda 0 preamp
xpreamp22 vinp vinn t52 t12 p22p p22n vbn vdda 0 preamp
xpreamp23 vinp vinn t54 t10 p23p p23n vbn vdda 0 preamp
xpreamp24 vinp vinn t56 t8 p24p p24n vbn vdda 0 preamp
xpreamp25 vinp vinn t58 t6 p25p p25n vbn vdda 0 preamp
xpreamp26 vinp vinn t60 t4 p26p p26n vbn vdda 0 preamp
xpreamp27 vinp vinn t62 t2 p27p p27n vbn vdda 0 preamp

* folding core
xcore p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n p17p p17n p18p p18n p19p p19n p20p p20n p21p p21n p22p p22n p23p p23n p24p p24n p25p p25n p26p p26n p27p p27n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vdda 0 core

* ring node wire loads, 100 um to the comparator row at 0.08 fF/um
cw_r0 r0 0 8f
cw_r1 r1 0 8f
cw_r2 r2 0 8f
cw_r3 r3 0 8f
cw_r4 r4 0 8f
cw_r5 r5 0 8f
cw_r6 r6 0 8f
cw_r7 r7 0 8f
cw_r8 r8 0 8f
cw_r9 r9 0 8f
cw_r10 r10 0 8f
cw_r11 r11 0 8f
cw_r12 r12 0 8f
cw_r13 r13 0 8f
cw_r14 r14 0 8f
cw_r15 r15 0 8f
cw_r16 r16 0 8f
cw_r17 r17 0 8f
cw_r18 r18 0 8f
cw_r19 r19 0 8f
cw_r20 r20 0 8f
cw_r21 r21 0 8f
cw_r22 r22 0 8f
cw_r23 r23 0 8f
cw_r24 r24 0 8f
cw_r25 r25 0 8f
cw_r26 r26 0 8f
cw_r27 r27 0 8f
cw_r28 r28 0 8f
cw_r29 r29 0 8f
cw_r30 r30 0 8f
cw_r31 r31 0 8f

* comparator input stages, on their own supply
xfine0 r0 r16 vbn vddc 0 comp_dummy
xfine1 r1 r17 vbn vddc 0 comp_dummy
xfine2 r2 r18 vbn vddc 0 comp_dummy
xfine3 r3 r19 vbn vddc 0 comp_dummy
xfine4 r4 r20 vbn vddc 0 comp_dummy
xfine5 r5 r21 vbn vddc 0 comp_dummy
xfine6 r6 r22 vbn vddc 0 comp_dummy
xfine7 r7 r23 vbn vddc 0 comp_dummy
xfine8 r8 r24 vbn vddc 0 comp_dummy
xfine9 r9 r25 vbn vddc 0 comp_dummy
xfine10 r10 r26 vbn vddc 0 comp_dummy
xfine11 r11 r27 vbn vddc 0 comp_dummy
xfine12 r12 r28 vbn vddc 0 comp_dummy
xfine13 r13 r29 vbn vddc 0 comp_dummy
xfine14 r14 r30 vbn vddc 0 comp_dummy
xfine15 r15 r31 vbn vddc 0 comp_dummy
xcoarse0 p8p p8n vbn vddc 0 comp_dummy
xcoarse1 p12p p12n vbn vddc 0 comp_dummy
xcoarse2 p16p p16n vbn vddc 0 comp_dummy
xrange0 p4p p4n vbn vddc 0 comp_dummy
xrange1 p20p p20n vbn vddc 0 comp_dummy

* dummy comparator inputs on the other preamps
xdummy0 p0p p0n vbn vddc 0 comp_dummy
xdummy1 p1p p1n vbn vddc 0 comp_dummy
xdummy2 p2p p2n vbn vddc 0 comp_dummy
xdummy3 p3p p3n vbn vddc 0 comp_dummy
xdummy5 p5p p5n vbn vddc 0 comp_dummy
xdummy6 p6p p6n vbn vddc 0 comp_dummy
xdummy7 p7p p7n vbn vddc 0 comp_dummy
xdummy9 p9p p9n vbn vddc 0 comp_dummy
xdummy10 p10p p10n vbn vddc 0 comp_dummy
xdummy11 p11p p11n vbn vddc 0 comp_dummy
xdummy13 p13p p13n vbn vddc 0 comp_dummy
xdummy14 p14p p14n vbn vddc 0 comp_dummy
xdummy15 p15p p15n vbn vddc 0 comp_dummy
xdummy17 p17p p17n vbn vddc 0 comp_dummy
xdummy18 p18p p18n vbn vddc 0 comp_dummy
xdummy19 p19p p19n vbn vddc 0 comp_dummy
xdummy21 p21p p21n vbn vddc 0 comp_dummy
xdummy22 p22p p22n vbn vddc 0 comp_dummy
xdummy23 p23p p23n vbn vddc 0 comp_dummy
xdummy24 p24p p24n vbn vddc 0 comp_dummy
xdummy25 p25p p25n vbn vddc 0 comp_dummy
xdummy26 p26p p26n vbn vddc 0 comp_dummy
xdummy27 p27p p27n vbn vddc 0 comp_dummy

* sixteen comparators for the offset search, at the ring's common mode
* They stand beside the front end, so each carries its own mismatch draw.
.param rsource=5k tedge=100p
vdrv vdrv 0 {vdd}
vhalf half 0 {vdd/2}
vclksrc clksrc 0 pulse({vdd} 0 4n {tedge} {tedge} 2n 6n)
xdrvn clkoff clksrc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrvp clkoff clksrc vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* A set state on each latch spares every operating point a gmin search.
.nodeset v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.subckt offset_cell clk q srcp srcn vbn vdda vssa
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}
xcomp inp inn clk q qb done vbn vdda vssa strongarm
.ends
vop0 op0 0 dc 1.25
von0 on0 0 dc 1.25
xoffset0 clkoff q0 op0 on0 vbn vddc 0 offset_cell
vop1 op1 0 dc 1.25
von1 on1 0 dc 1.25
xoffset1 clkoff q1 op1 on1 vbn vddc 0 offset_cell
vop2 op2 0 dc 1.25
von2 on2 0 dc 1.25
xoffset2 clkoff q2 op2 on2 vbn vddc 0 offset_cell
vop3 op3 0 dc 1.25
von3 on3 0 dc 1.25
xoffset3 clkoff q3 op3 on3 vbn vddc 0 offset_cell
vop4 op4 0 dc 1.25
von4 on4 0 dc 1.25
xoffset4 clkoff q4 op4 on4 vbn vddc 0 offset_cell
vop5 op5 0 dc 1.25
von5 on5 0 dc 1.25
xoffset5 clkoff q5 op5 on5 vbn vddc 0 offset_cell
vop6 op6 0 dc 1.25
von6 on6 0 dc 1.25
xoffset6 clkoff q6 op6 on6 vbn vddc 0 offset_cell
vop7 op7 0 dc 1.25
von7 on7 0 dc 1.25
xoffset7 clkoff q7 op7 on7 vbn vddc 0 offset_cell
vop8 op8 0 dc 1.25
von8 on8 0 dc 1.25
xoffset8 clkoff q8 op8 on8 vbn vddc 0 offset_cell
vop9 op9 0 dc 1.25
von9 on9 0 dc 1.25
xoffset9 clkoff q9 op9 on9 vbn vddc 0 offset_cell
vop10 op10 0 dc 1.25
von10 on10 0 dc 1.25
xoffset10 clkoff q10 op10 on10 vbn vddc 0 offset_cell
vop11 op11 0 dc 1.25
von11 on11 0 dc 1.25
xoffset11 clkoff q11 op11 on11 vbn vddc 0 offset_cell
vop12 op12 0 dc 1.25
von12 on12 0 dc 1.25
xoffset12 clkoff q12 op12 on12 vbn vddc 0 offset_cell
vop13 op13 0 dc 1.25
von13 on13 0 dc 1.25
xoffset13 clkoff q13 op13 on13 vbn vddc 0 offset_cell
vop14 op14 0 dc 1.25
von14 on14 0 dc 1.25
xoffset14 clkoff q14 op14 on14 vbn vddc 0 offset_cell
vop15 op15 0 dc 1.25
von15 on15 0 dc 1.25
xoffset15 clkoff q15 op15 on15 vbn vddc 0 offset_cell

.control
save half vdrv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vd r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 p4p p4n p8p p8n p12p p12n p16p p16n p20p p20n xpreamp4.taila xpreamp20.tailb vdda#branch vrefp#branch

* offset search, one decision every 6 ns within a single transient
* The inputs are altered at stops between decisions, because a fresh
* operating point for each step costs six seconds. Each step leaves 4 ns, six
* time constants of the comparator's preamplifier at ss_hot, between the new
* input and the evaluation; with 1 ns a step read offsets up to 4.7 mV wrong.
let low = vector(16)*0 - 32e-3
let high = vector(16)*0 + 32e-3
let searcherrors = 0
stop when time = 0.5n
let step = 0
repeat 10
  let when = 6n*(step + 1)
  stop when time = $&when
  let step = step + 1
end
tran 50p 60.2n

* inputs at the ring common mode before the first decision
let last = length(time) - 1
let vring = 0
let m = 0
repeat 32
  let vring = vring + v(r$&m)[last]/32
  let m = m + 1
end
let middle = (low + high)/2
let step = 0
repeat 11
  let k = 0
  repeat 16
    let vplus = vring + middle[k]/2
    let vminus = vring - middle[k]/2
    alter vop$&k dc = $&vplus
    alter von$&k dc = $&vminus
    let k = k + 1
  end
  resume
  if step < 10
    let last = length(time) - 1
    let vhalf = v(half)[last]
    let k = 0
    repeat 16
      if v(q$&k)[last] > vhalf
        let high[k] = middle[k]
      else
        let low[k] = middle[k]
      end
      let k = k + 1
    end
    let middle = (low + high)/2
  end
  let step = step + 1
end
let supply = v(vdrv)[0]
set vsupply = $&supply

* an offset at either end of the window is not found
echo "niata-fold offsets" > offsets.txt
echo "count 16" >> offsets.txt
echo "columns index vos" >> offsets.txt
let k = 0
repeat 16
  let vos = (low[k] + high[k])/2
  echo "$&k $&vos" >> offsets.txt
  if abs(vos) > 31.9e-3
    let searcherrors = searcherrors + 1
  end
  let k = k + 1
end
echo "end" >> offsets.txt
echo "offset_search_errors = $&searcherrors"

* quiet clock for the ramp, and no more stops
delete all
alter @vclksrc[pulse] = [ $vsupply 0 20u 100p 100p 2n 40u ]

* Crossings are interpolated between points 4 mV apart. Halving the step moved
* no threshold by more than 0.002 mV.
tran 40n 9u 0 40n

let lsb = 0.0125
let vd_rate = deriv(v(vd))
let failures = 0
let th = vector(65)*0
let slope = vector(65)*0

* fine signals
let fine0 = v(r0) - v(r16)
let dfine0 = deriv(fine0)/vd_rate
let fine1 = v(r1) - v(r17)
let dfine1 = deriv(fine1)/vd_rate
let fine2 = v(r2) - v(r18)
let dfine2 = deriv(fine2)/vd_rate
let fine3 = v(r3) - v(r19)
let dfine3 = deriv(fine3)/vd_rate
let fine4 = v(r4) - v(r20)
let dfine4 = deriv(fine4)/vd_rate
let fine5 = v(r5) - v(r21)
let dfine5 = deriv(fine5)/vd_rate
let fine6 = v(r6) - v(r22)
let dfine6 = deriv(fine6)/vd_rate
let fine7 = v(r7) - v(r23)
let dfine7 = deriv(fine7)/vd_rate
let fine8 = v(r8) - v(r24)
let dfine8 = deriv(fine8)/vd_rate
let fine9 = v(r9) - v(r25)
let dfine9 = deriv(fine9)/vd_rate
let fine10 = v(r10) - v(r26)
let dfine10 = deriv(fine10)/vd_rate
let fine11 = v(r11) - v(r27)
let dfine11 = deriv(fine11)/vd_rate
let fine12 = v(r12) - v(r28)
let dfine12 = deriv(fine12)/vd_rate
let fine13 = v(r13) - v(r29)
let dfine13 = deriv(fine13)/vd_rate
let fine14 = v(r14) - v(r30)
let dfine14 = deriv(fine14)/vd_rate
let fine15 = v(r15) - v(r31)
let dfine15 = deriv(fine15)/vd_rate

* Fine signal m crosses at m, m + 16, m + 32 and m + 48, and signal 0 also at
* 64. Each search starts 8 LSB below the nominal threshold to skip the crossing
* 16 LSB before it.
let ramp_rate = (v(vd)[length(vd) - 1] - v(vd)[0])/(time[length(time) - 1] - time[0])
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach j 0 1 2 3 4
    let k = $m + 16*$j
    if k > 0 and k < 65 and (k < 64 or $m = 0)
      let t_start = ((k - 40)*lsb - v(vd)[0])/ramp_rate
      if t_start < 0
        let t_start = 0
      end
      let t_cross = -1
      let s_cross = 0
      meas tran t_cross when fine$m=0 td=$&t_start cross=1
      meas tran th_cross find v(vd) at=t_cross
      meas tran s_cross find dfine$m at=t_cross
      if t_cross < 0
        let failures = failures + 1
      end
      let th[k] = th_cross*1000
      let slope[k] = s_cross
    end
  end
end

* crossings in table order, in volts of vd
echo "niata-fold crossings" > crossings.txt
echo "count 63" >> crossings.txt
echo "columns index crossing slope" >> crossings.txt
let k = 1
while k < 64
  let th_k = th[k] / 1000
  let slope_k = slope[k]
  echo "$&k $&th_k $&slope_k" >> crossings.txt
  let k = k + 1
end
echo "end" >> crossings.txt

* fine signal 0 above full scale, for the model
let crossing64_mv = th[64]
let slope64 = slope[64]
echo "crossing64_mv = $&crossing64_mv"
echo "slope64 = $&slope64"

* coarse and range preamps
let t_cross = -1
meas tran t_cross when v(p8p)=v(p8n) cross=1
if t_cross < 0
  let failures = failures + 1
end
meas tran th_cross find v(vd) at=t_cross
let coarse16 = th_cross*1000
echo "coarse16 = $&coarse16"
let t_cross = -1
meas tran t_cross when v(p12p)=v(p12n) cross=1
if t_cross < 0
  let failures = failures + 1
end
meas tran th_cross find v(vd) at=t_cross
let coarse32 = th_cross*1000
echo "coarse32 = $&coarse32"
let t_cross = -1
meas tran t_cross when v(p16p)=v(p16n) cross=1
if t_cross < 0
  let failures = failures + 1
end
meas tran th_cross find v(vd) at=t_cross
let coarse48 = th_cross*1000
echo "coarse48 = $&coarse48"
let t_cross = -1
meas tran t_cross when v(p4p)=v(p4n) cross=1
if t_cross < 0
  let failures = failures + 1
end
meas tran th_cross find v(vd) at=t_cross
let range0 = th_cross*1000
echo "range0 = $&range0"
meas tran tail_k0 find v(xpreamp4.taila) at=t_cross
let t_cross = -1
meas tran t_cross when v(p20p)=v(p20n) cross=1
if t_cross < 0
  let failures = failures + 1
end
meas tran th_cross find v(vd) at=t_cross
let range64 = th_cross*1000
echo "range64 = $&range64"
meas tran tail_k64 find v(xpreamp20.tailb) at=t_cross

* linearity, endpoint line
let lsb_mv = (th[63] - th[1])/62
let min_slope = minimum(abs(slope[1,63]))
echo "min_slope = $&min_slope"

* currents and ring common mode at midscale
meas tran i_vdda find vdda#branch at=4.5u
meas tran i_ref find vrefp#branch at=4.5u
meas tran ring_cm find v(r0) at=4.5u
let i_frontend_ua = -i_vdda*1e6
let i_ladder_ua = -i_ref*1e6
echo "i_frontend_ua = $&i_frontend_ua"
echo "i_ladder_ua = $&i_ladder_ua"
echo "ring_cm = $&ring_cm"
echo "tail_k0 = $&tail_k0"
echo "tail_k64 = $&tail_k64"
echo "meas_failures = $&failures"


.endc

.end
