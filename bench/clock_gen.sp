clock generator with the track-and-hold pair and comparators on its clocks

* KLU gave the same figures as the default solver at tt; this deck runs no
* .noise, which KLU would break.
.options klu
.include ../spice/clock_gen.spice
.include ../spice/track_hold.spice
.include ../spice/strongarm.spice
.include ../spice/bias.spice

* clock generator supply on its own, for its current
vcg vdda_cg 0 {vdd}
vdd vdda 0 {vdd}

* 100 MS/s clock through 50 ohm, rising at 2 ns + 10k ns
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* power-down from 80 ns, released at 305 ns while clk is high, entered again at
* 343 ns while clk is high and released at 360 ns while clk is low
vpd pd_src 0 pwl(0 0 80n 0 80.2n {vdd} 305n {vdd} 305.2n 0 343n 0 343.2n {vdd} 360n {vdd} 360.2n 0)
rpd pd_src pd 1k

* comparator tail bias, on a supply of its own
vddb vddb 0 {vdd}
vpdb pdb 0 0
xbias pdb vbn vddb 0 bias

* three comparators on the comparator clock, 2 mV from their thresholds
* 2 mV is the input of the comparator decision row, so a normal cycle waits
* for as slow a decision as that row allows. One comparator sees +2 mV and
* one -2 mV, so both polarities decide in every cycle, and the third serves
* done20.
vcmp_hi cmp_hi 0 1.201
vcmp_lo cmp_lo 0 1.199
rcmp_even_p cmp_hi cmp_even_p 2k
rcmp_even_n cmp_lo cmp_even_n 2k
rcmp_odd_p cmp_lo cmp_odd_p 2k
rcmp_odd_n cmp_hi cmp_odd_n 2k
rcmp20_p cmp_hi cmp20_p 2k
rcmp20_n cmp_lo cmp20_n 2k
xcmp_even cmp_even_p cmp_even_n latch q_even qb_even decided_even vbn vdda 0 strongarm
xcmp_odd cmp_odd_p cmp_odd_n latch q_odd qb_odd decided_odd vbn vdda 0 strongarm
xcmp20 cmp20_p cmp20_n latch q20 qb20 decided20 vbn vdda 0 strongarm

* clock pins of the other 18 comparators
vpinn pinn 0 0.3
vpinp pinp 0 1.2
xpinn pinn latch 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18
xpinp pinp latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72

* fan-out to the done inputs, even ones from the +2 mV comparator and odd ones
* from the -2 mV one
* Every done input is driven by an inverter as strong as the comparator's done
* gate, so it sees that gate's edge. The inverter ahead of them adds about one
* gate delay, which errs towards a later decision.
xsplit_even_p decided_even_b decided_even vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsplit_even_n decided_even_b decided_even 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsplit_odd_p decided_odd_b decided_odd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsplit_odd_n decided_odd_b decided_odd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* done20 passes its comparator's done only while decide is high, so it never
* rises in the cycles whose clk falls at 17 ns + 20k and the timeout trips
vdecide decide_src 0 pulse(0 {vdd} 4.5n 100p 100p 9.9n 20n)
rdecide decide_src decide 1k
xskip_pa done20_b decided20 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskip_pb done20_b decide vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskip_na done20_b decided20 skip_s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskip_nb skip_s decide 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* done drivers
xdone0_p done0 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone0_n done0 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone1_p done1 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone1_n done1 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone2_p done2 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone2_n done2 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone3_p done3 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone3_n done3 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone4_p done4 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone4_n done4 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone5_p done5 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone5_n done5 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone6_p done6 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone6_n done6 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone7_p done7 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone7_n done7 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone8_p done8 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone8_n done8 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone9_p done9 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone9_n done9 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone10_p done10 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone10_n done10 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone11_p done11 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone11_n done11 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone12_p done12 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone12_n done12 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone13_p done13 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone13_n done13 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone14_p done14 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone14_n done14 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone15_p done15 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone15_n done15 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone16_p done16 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone16_n done16 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone17_p done17 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone17_n done17 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone18_p done18 decided_even_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone18_n done18 decided_even_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone19_p done19 decided_odd_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone19_n done19 decided_odd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone20_p done20 done20_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone20_n done20 done20_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* done wires, 300 um from the comparator row to the done tree
cw_done0 done0 0 30f
cw_done1 done1 0 30f
cw_done2 done2 0 30f
cw_done3 done3 0 30f
cw_done4 done4 0 30f
cw_done5 done5 0 30f
cw_done6 done6 0 30f
cw_done7 done7 0 30f
cw_done8 done8 0 30f
cw_done9 done9 0 30f
cw_done10 done10 0 30f
cw_done11 done11 0 30f
cw_done12 done12 0 30f
cw_done13 done13 0 30f
cw_done14 done14 0 30f
cw_done15 done15 0 30f
cw_done16 done16 0 30f
cw_done17 done17 0 30f
cw_done18 done18 0 30f
cw_done19 done19 0 30f
cw_done20 done20 0 30f

xclock clk pd done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10
+ done11 done12 done13 done14 done15 done16 done17 done18 done19 done20
+ track track_b latch clk_enc vdda_cg 0 clock_gen

* track-and-hold pair with preamp gates
vinp srcp 0 1.4
vinn srcn 0 1.0
rsp srcp inp 50
rsn srcn inn 50
xthp inp outp track track_b vdda 0 track_hold
xthn inn outn track track_b vdda 0 track_hold
vtail tail 0 0.6
xgatep vdda outp tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28
xgaten vdda outn tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=28

* encoder clock pins, about 30 flip-flops
vencn encn 0 0.9
xencn encn clk_enc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=30
xencp encn clk_enc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=30

.control
save vdda clk track track_b latch clk_enc pd vcg#branch outp outn
+ done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10
+ done11 done12 done13 done14 done15 done16 done17 done18 done19 done20
tran 5p 405n 0 20p
let vsup = -1
meas tran vsup find v(vdda) at=1n
let vh = vsup / 2

* normal cycle, clk falls at 47 ns
let normal = 45n
let tclkf = -1
let ttrack = -1
let tlatch = -1
let tclkr = -1
let tholdn = -1
let tholdp = -1
let treset = -1
let tenc = -1
meas tran tclkf when v(clk)=$&vh fall=1 td=$&normal
meas tran ttrack when v(track)=$&vh rise=1 td=$&normal
meas tran tlatch when v(latch)=$&vh rise=1 td=$&normal
meas tran tclkr when v(clk)=$&vh rise=1 td=50n
meas tran tholdn when v(track)=$&vh fall=1 td=50n
meas tran tholdp when v(track_b)=$&vh rise=1 td=50n
meas tran treset when v(latch)=$&vh fall=1 td=50n
meas tran tenc when v(clk_enc)=$&vh rise=1 td=50n
let normal_ok = 0
if tclkf > normal & ttrack > tclkf & tlatch > tclkf & tclkr > ttrack & tholdn > tclkr & tholdp > tclkr & treset > tclkr & tenc > tclkr
  let normal_ok = 1
else
  echo "an edge of the normal cycle is missing or out of order"
end

* decision time and the timeout cycles, done20 missing, clk falls at 17, 37 and 57 ns
compose timeouts values 15n 35n 55n
.include read_cycles.inc

* current in power-down over 20 clocks, and while running
* A supply draws current, so a reading of zero or above is a failed meas.
let ipd = 1
let irun = 1
meas tran ipd avg vcg#branch from=100n to=300n
meas tran irun avg vcg#branch from=20n to=80n

let t_track_ns = (ttrack - tclkf) * 1e9
let track_ns = (tholdn - ttrack) * 1e9
if timeout_track_ns < track_ns
  let track_ns = timeout_track_ns
end
let t_hold_ps = ((tholdn + tholdp) / 2 - tclkr) * 1e12
let hold_skew_ps = (tholdp - tholdn) * 1e12
let t_latch_ps = (tlatch - tclkf) * 1e12
let t_reset_ps = (treset - tclkr) * 1e12
let t_enc_ps = (tenc - tclkr) * 1e12
let i_pd_ua = -ipd * 1e6
let p_mw = -irun * vsup * 1e3

* park state in power-down
let trk_pd = -1
let trkb_pd = -1
let lat_pd = -1
let enc_pd = -1
meas tran trk_pd find v(track) at=300n
meas tran trkb_pd find v(track_b) at=300n
meas tran lat_pd find v(latch) at=300n
meas tran enc_pd find v(clk_enc) at=300n
let parked = 0
if trk_pd > 0.9 * vsup & trkb_pd > -0.1 & trkb_pd < 0.1 * vsup & lat_pd > -0.1 & lat_pd < 0.1 * vsup & enc_pd > -0.1 & enc_pd < 0.1 * vsup
  let parked = 1
end

* narrowest pulse in the first four after each release, the next entry included:
* clk_enc and latch high, track low
* A pulse whose edges are not both found counts as zero width.
let enc_min = 1
let latch_min = 1
let hold_min = 1
foreach release 304.9n 359.9n
  foreach pulse 1 2 3 4
    let up = -1
    let down = -1
    meas tran up when v(clk_enc)=$&vh rise=$pulse td=$release
    meas tran down when v(clk_enc)=$&vh fall=$pulse td=$release
    let width = down - up
    if up < 0
      let width = 0
    end
    if down < up
      let width = 0
    end
    if width < enc_min
      let enc_min = width
    end

    let up = -1
    let down = -1
    meas tran up when v(latch)=$&vh rise=$pulse td=$release
    meas tran down when v(latch)=$&vh fall=$pulse td=$release
    let width = down - up
    if up < 0
      let width = 0
    end
    if down < up
      let width = 0
    end
    if width < latch_min
      let latch_min = width
    end

    let up = -1
    let down = -1
    meas tran down when v(track)=$&vh fall=$pulse td=$release
    meas tran up when v(track)=$&vh rise=$pulse td=$release
    let width = up - down
    if down < 0
      let width = 0
    end
    if up < down
      let width = 0
    end
    if width < hold_min
      let hold_min = width
    end
  end
end
let enc_min_ns = enc_min * 1e9
let latch_min_ns = latch_min * 1e9
let hold_min_ns = hold_min * 1e9

if normal_ok = 1 & timeout_track_ns > 0
  echo "track_ns = $&track_ns"
end
if normal_ok = 1
  echo "t_track_ns = $&t_track_ns"
  echo "t_hold_ps = $&t_hold_ps"
  echo "hold_skew_ps = $&hold_skew_ps"
  echo "t_latch_ps = $&t_latch_ps"
  echo "t_reset_ps = $&t_reset_ps"
  echo "t_enc_ps = $&t_enc_ps"
end
if irun < 0
  echo "p_mw = $&p_mw"
else
  echo "no supply current while running"
end
if ipd < 0
  echo "i_pd_ua = $&i_pd_ua"
else
  echo "no supply current in power-down"
end
echo "parked = $&parked"
echo "enc_min_ns = $&enc_min_ns"
echo "latch_min_ns = $&latch_min_ns"
echo "hold_min_ns = $&hold_min_ns"
.endc
.end
