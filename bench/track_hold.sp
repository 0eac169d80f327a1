track-and-hold pair with its preamplifier load

* KLU gave the same figures as the default solver at tt; this deck runs no
* .noise, which KLU would break.
.options klu
.include ../spice/track_hold.spice
.include ../spice/clock_gen.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/preamp.spice

.param cm=1.2
.param amp=0.4
.param fin=49e6
.param vlevel=0.4
.param ac_side=1

* the lag sweep takes most of the run, and the model parameters leave it out
.param lag_sweep=1
.csparam lag_sweep={lag_sweep}

vdd vdda 0 {vdd}

* inputs through 50 ohm
vinp srcp 0 dc {cm + vlevel/2} ac {ac_side} sin({cm + vlevel/2} {amp/2} {fin})
vinn srcn 0 dc {cm - vlevel/2} sin({cm - vlevel/2} {-amp/2} {fin})
rsp seqp inp 50
rsn seqn inn 50

* mid-code levels near full scale in alternating order, each changed 1.2 ns
* after the clock edge that samples the one before, as in the converter
.param alternate=0
bseqp seqp srcp v={alternate * v(vseq) / 2}
bseqn seqn srcn v={-alternate * v(vseq) / 2}
bseq vseq 0 v={pwl(time,
+ 0n, -0.34375, 16.2n, -0.34375, 16.3n, 0.34375, 26.2n, 0.34375,
+ 26.3n, -0.35625, 36.2n, -0.35625, 36.3n, 0.35625, 46.2n, 0.35625,
+ 46.3n, -0.34375, 56.2n, -0.34375, 56.3n, 0.34375, 100n, 0.34375)}

* clock generator on the bench clock
* The switches and their dummies take opposite phases, so the held value
* depends on the skew between track and track_b. The real final drivers set it,
* and pdcg parks both phases in track for the bandwidth and lag runs.
.param pdcg=0 tfirst=5n period=10n
vclk clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
vpdcg pdcg 0 {pdcg*vdd}

* done inputs rise 1 ns after clk falls and fall once the next hold has begun
vdone done_src 0 pulse(0 {vdd} {tfirst + period/2 + 1n} 100p 100p 4.7n {period})
rd0 done_src done0 2k
rd1 done_src done1 2k
rd2 done_src done2 2k
rd3 done_src done3 2k
rd4 done_src done4 2k
rd5 done_src done5 2k
rd6 done_src done6 2k
rd7 done_src done7 2k
rd8 done_src done8 2k
rd9 done_src done9 2k
rd10 done_src done10 2k
rd11 done_src done11 2k
rd12 done_src done12 2k
rd13 done_src done13 2k
rd14 done_src done14 2k
rd15 done_src done15 2k
rd16 done_src done16 2k
rd17 done_src done17 2k
rd18 done_src done18 2k
rd19 done_src done19 2k
rd20 done_src done20 2k
xclock clk pdcg done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10
+ done11 done12 done13 done14 done15 done16 done17 done18 done19 done20
+ track track_b latch clk_enc vdda 0 clock_gen
clatch latch 0 200f
cclk_enc clk_enc 0 30f

xthp inp outp track track_b vdda 0 track_hold
xthn inn outn track track_b vdda 0 track_hold

* the 28 preamplifiers on the ladder, with their bias
vpd pd 0 0
vrefp refp_src 0 1.6
rrefp refp_src refp 20
vrefn refn_src 0 0.8
rrefn refn_src refn 20
crefp refp 0 100p
crefn refn 0 100p
xbias pd vbn vdda 0 bias
xladder refp refn pd t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t36 t38 t40 t42 t44 t46 t48 t50 t52 t54 t56 t58 t60 t62 vdda ladder
xpreamp0 outp outn t8 t56 p0p p0n vbn vdda 0 preamp
xpreamp1 outp outn t10 t54 p1p p1n vbn vdda 0 preamp
xpreamp2 outp outn t12 t52 p2p p2n vbn vdda 0 preamp
xpreamp3 outp outn t14 t50 p3p p3n vbn vdda 0 preamp
xpreamp4 outp outn t16 t48 p4p p4n vbn vdda 0 preamp
xpreamp5 outp outn t18 t46 p5p p5n vbn vdda 0 preamp
xpreamp6 outp outn t20 t44 p6p p6n vbn vdda 0 preamp
xpreamp7 outp outn t22 t42 p7p p7n vbn vdda 0 preamp
xpreamp8 outp outn t24 t40 p8p p8n vbn vdda 0 preamp
xpreamp9 outp outn t26 t38 p9p p9n vbn vdda 0 preamp
xpreamp10 outp outn t28 t36 p10p p10n vbn vdda 0 preamp
xpreamp11 outp outn t30 t34 p11p p11n vbn vdda 0 preamp
xpreamp12 outp outn t32 t32 p12p p12n vbn vdda 0 preamp
xpreamp13 outp outn t34 t30 p13p p13n vbn vdda 0 preamp
xpreamp14 outp outn t36 t28 p14p p14n vbn vdda 0 preamp
xpreamp15 outp outn t38 t26 p15p p15n vbn vdda 0 preamp
xpreamp16 outp outn t40 t24 p16p p16n vbn vdda 0 preamp
xpreamp17 outp outn t42 t22 p17p p17n vbn vdda 0 preamp
xpreamp18 outp outn t44 t20 p18p p18n vbn vdda 0 preamp
xpreamp19 outp outn t46 t18 p19p p19n vbn vdda 0 preamp
xpreamp20 outp outn t48 t16 p20p p20n vbn vdda 0 preamp
xpreamp21 outp outn t50 t14 p21p p21n vbn vdda 0 preamp
xpreamp22 outp outn t52 t12 p22p p22n vbn vdda 0 preamp
xpreamp23 outp outn t54 t10 p23p p23n vbn vdda 0 preamp
xpreamp24 outp outn t56 t8 p24p p24n vbn vdda 0 preamp
xpreamp25 outp outn t58 t6 p25p p25n vbn vdda 0 preamp
xpreamp26 outp outn t60 t4 p26p p26n vbn vdda 0 preamp
xpreamp27 outp outn t62 t2 p27p p27n vbn vdda 0 preamp

.control
save srcp srcn seqp seqn outp outn track clk vdda

* bandwidth in track, one side, over the input range
alterparam pdcg = 1
let missing = 0
let gain_sum = 0
let gain_first = 0
let dc_gain = 0
let bw_min = 1e12
let ped_missing = 0
let ped_index = 0
let edge_sum = 0
let edge_missing = 0
let hold_edge_ps = 0
foreach level 0.95 1.2 1.45
  alterparam cm = $level
  alterparam vlevel = 0
  reset
  ac dec 40 1e7 1e11
  let f3db = 0
  meas ac f3db when vdb(outp)=-3 fall=1
  if f3db = 0
    let missing = 1
  end
  if f3db < bw_min
    let bw_min = f3db
  end
  destroy
end
let bw_ghz = bw_min / 1e9

* differential lag of a full-scale 49 MHz sine, levels over the range
if lag_sweep > 0
let lag_min = 1
let lag_max = -1
foreach level 1.15 1.2 1.25
  alterparam cm = $level
  alterparam vlevel = 0
  reset
  tran 2p 50n 0 5p
  let vdi = v(srcp) - v(srcn)
  let vdo = v(outp) - v(outn)
  foreach vx -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35
    let tir = 0
    let tor = 0
    let tif = 0
    let tof = 0
    meas tran tir when vdi=$vx rise=1 td=20n
    meas tran tor when vdo=$vx rise=1 td=20n
    meas tran tif when vdi=$vx fall=1 td=20n
    meas tran tof when vdo=$vx fall=1 td=20n
    if tir * tor * tif * tof = 0
      let missing = 1
    end
    let lr = tor - tir
    let lf = tof - tif
    if lr < lag_min
      let lag_min = lr
    end
    if lr > lag_max
      let lag_max = lr
    end
    if lf < lag_min
      let lag_min = lf
    end
    if lf > lag_max
      let lag_max = lf
    end
  end
  destroy
end
let lag_spread_ps = (lag_max - lag_min) * 1e12
let lag_ps = lag_max * 1e12
end

* differential pedestal at dc inputs, hold edge at 5 ns
let ped_max = 0
let side_max = 0
echo "niata-fold pedestal" > pedestal.txt
echo "count 5" >> pedestal.txt
echo "columns index vd pedestal" >> pedestal.txt
alterparam amp = 0
alterparam pdcg = 0
foreach vl -0.4 -0.2 0 0.2 0.4
  alterparam cm = 1.2
  alterparam vlevel = $vl
  reset
  tran 2p 7n 0 5p
  let vdo = v(outp) - v(outn)
  meas tran vbefore find vdo at=4.9n
  meas tran vafter find vdo at=6.5n
  meas tran cmbefore find v(outp) at=4.9n
  meas tran cmafter find v(outp) at=6.5n
  let vdi = v(seqp) - v(seqn)
  let vlevel_in = -1
  meas tran vlevel_in find vdi at=6.5n
  if abs(vlevel_in - $vl) > 1e-6
    let ped_missing = 1
  end
  let ped_signed = vafter - vlevel_in
  echo "$&ped_index $vl $&ped_signed" >> pedestal.txt
  let ped_index = ped_index + 1
  let pedside = abs(cmafter - cmbefore)
  if pedside > side_max
    let side_max = pedside
  end
  let ped = abs(vafter - vbefore)
  if ped > ped_max
    let ped_max = ped
  end
  destroy
end
* a failed level leaves the table without its end line
if ped_missing = 0
  echo "end" >> pedestal.txt
end
let pedestal_mv = ped_max * 1e3
let pedestal_side_mv = side_max * 1e3

* DC gain in alternating order, held differential against input differential
* over pairs of neighbouring samples, read 4 ns after the hold edge
alterparam cm = 1.2
alterparam vlevel = 0
alterparam alternate = 1
reset
tran 5p 72n 0 10p
meas tran supply find v(vdda) at=1n
let half = supply / 2
let vdi = v(seqp) - v(seqn)
let vdo = v(outp) - v(outn)
let index = 1
while index <= 6
  let edge = 5n + index * 10n
  let thold = 0
  meas tran thold when v(track)=$&half fall=1 td=$&edge
  if thold = 0
    let missing = 1
  end
  * hold edge after the clk pin
  let tclk = 0
  let tclk_from = edge - 2n
  meas tran tclk when v(clk)=$&half rise=1 td=$&tclk_from
  if tclk = 0 | thold = 0
    let edge_missing = 1
  end
  let edge_sum = edge_sum + thold - tclk
  let tread = thold + 4n
  let tin = edge - 1n
  meas tran vheld find vdo at=$&tread
  meas tran vinput find vdi at=$&tin
  if index > 1
    let step_gain = (vheld - vheld_last) / (vinput - vinput_last)
    if index = 2
      let gain_first = step_gain
    else
      let gain_sum = gain_sum + step_gain
    end
  end
  let vheld_last = vheld
  let vinput_last = vinput
  let index = index + 1
end
let dc_gain = gain_sum / 4
let hold_edge_ps = edge_sum / 6 * 1e12
destroy

* a failed measurement leaves its figures unprinted
if missing = 0
  echo "bw_ghz = $&bw_ghz"
  if lag_sweep > 0
    echo "lag_ps = $&lag_ps"
    echo "lag_spread_ps = $&lag_spread_ps"
  end
  echo "dc_gain = $&dc_gain"
  echo "dc_gain_first = $&gain_first"
end
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_side_mv = $&pedestal_side_mv"
if edge_missing = 0
  echo "hold_edge_ps = $&hold_edge_ps"
end
.endc
.end
