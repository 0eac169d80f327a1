clock generator with the track-and-hold pair and comparator clock loads
.include ../spice/clock_gen.spice
.include ../spice/track_hold.spice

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

* done inputs rise 1 ns after clk falls, about 0.5 ns after latch at tt, and stay low in power-down
* done20 skips every other cycle to trip the timeout
vdone done_src 0 pwl(0 0 8n 0 8.1n {vdd} 12.2n {vdd} 12.3n 0 18n 0 18.1n {vdd} 22.2n {vdd} 22.3n 0 28n 0 28.1n {vdd} 32.2n {vdd} 32.3n 0 38n 0 38.1n {vdd} 42.2n {vdd} 42.3n 0 48n 0 48.1n {vdd} 52.2n {vdd} 52.3n 0 58n 0 58.1n {vdd} 62.2n {vdd} 62.3n 0 68n 0 68.1n {vdd} 72.2n {vdd} 72.3n 0 78n 0 78.1n {vdd} 82.2n {vdd} 82.3n 0)
vlast last_src 0 pwl(0 0 8n 0 8.1n {vdd} 12.2n {vdd} 12.3n 0 28n 0 28.1n {vdd} 32.2n {vdd} 32.3n 0 48n 0 48.1n {vdd} 52.2n {vdd} 52.3n 0 68n 0 68.1n {vdd} 72.2n {vdd} 72.3n 0)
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
rd20 last_src done20 2k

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

* 21 comparator clock pins
vcmpn cmpn 0 0.3
vcmpp cmpp 0 1.2
xlatn cmpn latch 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=21
xlatp cmpp latch vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84

* encoder clock pins, about 30 flip-flops
vencn encn 0 0.9
xencn encn clk_enc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=30
xencp encn clk_enc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=30

.control
save vdda clk track track_b latch clk_enc pd vcg#branch xclock.tmo outp outn
tran 5p 405n 0 20p
meas tran vsup find v(vdda) at=1n
let vh = vsup / 2

* normal cycle, clk falls at 47 ns
meas tran tclkf when v(clk)=$&vh fall=1 td=45n
meas tran ttrack when v(track)=$&vh rise=1 td=45n
meas tran tlatch when v(latch)=$&vh rise=1 td=45n
meas tran tclkr when v(clk)=$&vh rise=1 td=50n
meas tran tholdn when v(track)=$&vh fall=1 td=50n
meas tran tholdp when v(track_b)=$&vh rise=1 td=50n
meas tran treset when v(latch)=$&vh fall=1 td=50n
meas tran tenc when v(clk_enc)=$&vh rise=1 td=50n

* timeout cycle, done20 missing, clk falls at 57 ns
meas tran tclkf2 when v(clk)=$&vh fall=1 td=55n
meas tran ttrack2 when v(track)=$&vh rise=1 td=55n
meas tran thold2 when v(track)=$&vh fall=1 td=60n

* current in power-down over 20 clocks, and while running
meas tran ipd avg vcg#branch from=100n to=300n
meas tran irun avg vcg#branch from=20n to=80n

let t_track_ns = (ttrack - tclkf) * 1e9
let timeout_ns = (ttrack2 - tclkf2) * 1e9
let width1 = tholdn - ttrack
let width2 = thold2 - ttrack2
let track_ns = width1 * 1e9
if width2 < width1
  let track_ns = width2 * 1e9
end
let t_hold_ps = ((tholdn + tholdp) / 2 - tclkr) * 1e12
let hold_skew_ps = (tholdp - tholdn) * 1e12
let t_latch_ps = (tlatch - tclkf) * 1e12
let t_reset_ps = (treset - tclkr) * 1e12
let t_enc_ps = (tenc - tclkr) * 1e12
let i_pd_ua = -ipd * 1e6
let p_mw = -irun * vsup * 1e3

* park state in power-down
meas tran trk_pd find v(track) at=300n
meas tran trkb_pd find v(track_b) at=300n
meas tran lat_pd find v(latch) at=300n
meas tran enc_pd find v(clk_enc) at=300n
let parked = 1
if trk_pd < 0.9 * vsup
  let parked = 0
end
if trkb_pd > 0.1 * vsup
  let parked = 0
end
if lat_pd > 0.1 * vsup
  let parked = 0
end
if enc_pd > 0.1 * vsup
  let parked = 0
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

echo "t_track_ns = $&t_track_ns"
echo "timeout_ns = $&timeout_ns"
echo "track_ns = $&track_ns"
echo "t_hold_ps = $&t_hold_ps"
echo "hold_skew_ps = $&hold_skew_ps"
echo "t_latch_ps = $&t_latch_ps"
echo "t_reset_ps = $&t_reset_ps"
echo "t_enc_ps = $&t_enc_ps"
echo "p_mw = $&p_mw"
echo "i_pd_ua = $&i_pd_ua"
echo "parked = $&parked"
echo "enc_min_ns = $&enc_min_ns"
echo "latch_min_ns = $&latch_min_ns"
echo "hold_min_ns = $&hold_min_ns"
.endc
.end
