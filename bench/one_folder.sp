niata-fold one folder, folder 0 and its seven preamplifiers on a slow ramp
.include ../spice/ladder.spice
.include ../spice/preamp.spice
.include ../spice/folder.spice
.include ../spice/comp_dummy.spice
.param vcm=1.2
vdda vdda 0 {vdd}
vrefp refps 0 1.6
vrefn refns 0 0.8
rrefp refps refp 20
rrefn refns refn 20
vpd pd 0 0
.include ../spice/bias.spice
xbias pd vbn vdda 0 bias
vd vd 0 pwl(0 -0.45 9u 0.45)
ep vinps 0 vol='{vcm}+v(vd)/2'
en vinns 0 vol='{vcm}-v(vd)/2'
rinp vinps vinp 50
rinn vinns vinn 50
xladder refp refn pd t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t36 t38 t40 t42 t44 t46 t48 t50 t52 t54 t56 t58 t60 t62 vdda ladder
xpre0 vinp vinn t8 t56 p0p p0n vbn vdda 0 preamp
xdum0 p0p p0n vbn vdda 0 comp_dummy
xpre4 vinp vinn t16 t48 p4p p4n vbn vdda 0 preamp
xdum4 p4p p4n vbn vdda 0 comp_dummy
xpre8 vinp vinn t24 t40 p8p p8n vbn vdda 0 preamp
xdum8 p8p p8n vbn vdda 0 comp_dummy
xpre12 vinp vinn t32 t32 p12p p12n vbn vdda 0 preamp
xdum12 p12p p12n vbn vdda 0 comp_dummy
xpre16 vinp vinn t40 t24 p16p p16n vbn vdda 0 preamp
xdum16 p16p p16n vbn vdda 0 comp_dummy
xpre20 vinp vinn t48 t16 p20p p20n vbn vdda 0 preamp
xdum20 p20p p20n vbn vdda 0 comp_dummy
xpre24 vinp vinn t56 t8 p24p p24n vbn vdda 0 preamp
xdum24 p24p p24n vbn vdda 0 comp_dummy
xfold p0p p0n p4p p4n p8p p8n p12p p12n p16p p16n p20p p20n p24p p24n f0p f0n vbn vdda 0 folder
* one cell alone: a copy of preamp 12 on pair 3, the other pairs saturated in cancelling pairs
xpre12c vinp vinn t32 t32c q3p q3n vbn vdda 0 preamp
vt32c t32c t32 0
xdumc q3p q3n vbn vdda 0 comp_dummy
vhi hi 0 {vdd}
vlo lo 0 '{vdd}-0.45'
xfoldc hi lo hi lo hi lo q3p q3n lo hi lo hi lo hi c0p c0n vbn vdda 0 folder
.control
save vd c0p c0n t16 t48 t24 t40 f0p f0n c0p c0n xpre12.taila xpre12.tailb xpre0.taila xpre24.tailb xfold.s3 p12p p12n vdda#branch @m.xfold.xa0.msky130_fd_pr__nfet_01v8[vds] @m.xfold.xa0.msky130_fd_pr__nfet_01v8[vdsat] @m.xpre24.xta.msky130_fd_pr__nfet_01v8[vds] @m.xpre24.xta.msky130_fd_pr__nfet_01v8[vdsat] @m.xpre12.xtaila1.msky130_fd_pr__nfet_01v8[vds] @m.xpre12.xtaila1.msky130_fd_pr__nfet_01v8[vdsat]
tran 20n 9u 0 20n
let f = v(f0p)-v(f0n)
let cell = v(c0p)-v(c0n)
let sl = deriv(f)/deriv(v(vd))
let slc = deriv(cell)/deriv(v(vd))
meas tran tx1 when f=0 cross=1
meas tran x1 find v(vd) at=tx1
meas tran tx2 when f=0 cross=2
meas tran x2 find v(vd) at=tx2
meas tran tx3 when f=0 cross=3
meas tran x3 find v(vd) at=tx3
meas tran tx4 when f=0 cross=4
meas tran x4 find v(vd) at=tx4
meas tran tx5 when f=0 cross=5
meas tran x5 find v(vd) at=tx5
meas tran g1 find sl at=tx1
meas tran g3 find sl at=tx3
meas tran g5 find sl at=tx5
meas tran txc when cell=0 cross=1
meas tran gc find slc at=txc
let cmax = maximum(cell)
let cmin = minimum(cell)
let width_lsb = (cmax-cmin)/2/gc/0.0125
let e0 = (x1 - (v(t16)[length(f)/2]-v(t48)[length(f)/2]))/0.0125
let e64 = (x5 - (v(t48)[length(f)/2]-v(t16)[length(f)/2]))/0.0125
let e16 = (x2 - (v(t24)[length(f)/2]-v(t40)[length(f)/2]))/0.0125
let e32 = x3/0.0125
let e48 = (x4 - (v(t40)[length(f)/2]-v(t24)[length(f)/2]))/0.0125
let lsb_mv = (v(t48)[length(f)/2]-v(t16)[length(f)/2])/32*1000
let tail_min = minimum(v(xpre0.taila))
let tail_min2 = minimum(v(xpre24.tailb))
let tail12 = v(xpre12.taila)[length(f)/2]
let fcm = (v(f0p)[length(f)/2]+v(f0n)[length(f)/2])/2
let fmin = minimum(v(f0p))
let idd = -vdda#branch[length(f)/2]*1e6
echo "width_lsb = $&width_lsb"
echo "gain_k0 = $&g1"
echo "gain_k32 = $&g3"
echo "gain_k64 = $&g5"
echo "err_k0_lsb = $&e0"
echo "err_k16_lsb = $&e16"
echo "err_k32_lsb = $&e32"
echo "err_k48_lsb = $&e48"
echo "err_k64_lsb = $&e64"
echo "lsb_mv = $&lsb_mv"
echo "tail_k32 = $&tail12"
echo "tail_min_km16 = $&tail_min"
echo "tail_min_k80 = $&tail_min2"
echo "fold_cm = $&fcm"
echo "fold_min = $&fmin"
echo "idd_ua = $&idd"
let m_fold = minimum(@m.xfold.xa0.msky130_fd_pr__nfet_01v8[vds] - @m.xfold.xa0.msky130_fd_pr__nfet_01v8[vdsat])
let m_pre = minimum(@m.xpre24.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xpre24.xta.msky130_fd_pr__nfet_01v8[vdsat])
let m_tail = minimum(@m.xpre12.xtaila1.msky130_fd_pr__nfet_01v8[vds] - @m.xpre12.xtaila1.msky130_fd_pr__nfet_01v8[vdsat])
echo "sat_margin_folder = $&m_fold"
echo "sat_margin_preamp_k80 = $&m_pre"
echo "sat_margin_tail_k32 = $&m_tail"
.endc
.end
