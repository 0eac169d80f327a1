track-and-hold pair with its preamplifier load
.include ../spice/track_hold.spice

.param cm=1.2
.param amp=0.4
.param fin=49e6
.param vlevel=0.4
.param ac_side=1

vdd vdda 0 {vdd}

* inputs through 50 ohm
vinp srcp 0 dc {cm + vlevel/2} ac {ac_side} sin({cm + vlevel/2} {amp/2} {fin})
vinn srcn 0 dc {cm - vlevel/2} sin({cm - vlevel/2} {-amp/2} {fin})
rsp srcp inp 50
rsn srcn inn 50

* phases from the bench, track held high unless the pedestal run pulses it
.param thold=1
vtrack track_src 0 dc {vdd} pulse({vdd} 0 {thold} 100p 100p 1 2)
vtrackb trackb_src 0 dc 0 pulse(0 {vdd} {thold} 100p 100p 1 2)
rtr track_src track 10
rtrb trackb_src track_b 10

xthp inp outp track track_b vdda 0 track_hold
xthn inn outn track track_b vdda 0 track_hold

* preamplifier input pairs, each against a tap, one unit tail each
ibias vdda vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtap0 tap0 0 0.95
vtap1 tap1 0 1.033
vtap2 tap2 0 1.117
vtap3 tap3 0 1.2
vtap4 tap4 0 1.283
vtap5 tap5 0 1.367
vtap6 tap6 0 1.45
.subckt preamp_load in tap vbn vdda vssa
xin vdda in tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xref vdda tap tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
.ends preamp_load
xlp0 outp tap0 vbn vdda 0 preamp_load
xlp1 outp tap1 vbn vdda 0 preamp_load
xlp2 outp tap2 vbn vdda 0 preamp_load
xlp3 outp tap3 vbn vdda 0 preamp_load
xlp4 outp tap4 vbn vdda 0 preamp_load
xlp5 outp tap5 vbn vdda 0 preamp_load
xlp6 outp tap6 vbn vdda 0 preamp_load
xln0 outn tap0 vbn vdda 0 preamp_load
xln1 outn tap1 vbn vdda 0 preamp_load
xln2 outn tap2 vbn vdda 0 preamp_load
xln3 outn tap3 vbn vdda 0 preamp_load
xln4 outn tap4 vbn vdda 0 preamp_load
xln5 outn tap5 vbn vdda 0 preamp_load
xln6 outn tap6 vbn vdda 0 preamp_load

.control
save srcp srcn outp outn

* bandwidth in track, one side, over the input range
let missing = 0
let bw_min = 1e12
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

* differential pedestal at dc inputs, hold edge at 5 ns
let ped_max = 0
let side_max = 0
alterparam amp = 0
alterparam thold = 5n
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
let pedestal_mv = ped_max * 1e3
let pedestal_side_mv = side_max * 1e3

* a failed measurement leaves its figures unprinted
if missing = 0
  echo "bw_ghz = $&bw_ghz"
  echo "lag_ps = $&lag_ps"
  echo "lag_spread_ps = $&lag_spread_ps"
end
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_side_mv = $&pedestal_side_mv"
.endc
.end
