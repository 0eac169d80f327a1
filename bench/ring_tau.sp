niata-fold folding core with the comparator input stages on its ring and inputs, fine-signal bandwidth at the crossing of each fine signal

* KLU gave the same figures as the default solver at tt; this deck runs no
* .noise, which KLU would break.
.options klu
.include ../spice/folder.spice
.include ../spice/interpolator.spice
.include ../spice/core.spice
.include ../spice/comp_dummy.spice

* supply and tail bias, one 10 uA unit
vdda vdda 0 {vdd}
ibias vdda vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier n at threshold k = 4n - 16, vd = (k - 32) x 12.5 mV, shaped like the schematic preamp at tt:
* 0.6 V tanh((vd - threshold) / 0.232 V) differential, slope 2.6, 0.39 V below vdda
.param swing=0.3 width=0.232 drop=0.39
vd vd 0 dc 0 ac 1
bp0 src0p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.6))/width)
bn0 src0n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.6))/width)
bp1 src1p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.55))/width)
bn1 src1n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.55))/width)
bp2 src2p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.5))/width)
bn2 src2n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.5))/width)
bp3 src3p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.45))/width)
bn3 src3n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.45))/width)
bp4 src4p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.4))/width)
bn4 src4n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.4))/width)
bp5 src5p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.35))/width)
bn5 src5n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.35))/width)
bp6 src6p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.3))/width)
bn6 src6n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.3))/width)
bp7 src7p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.25))/width)
bn7 src7n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.25))/width)
bp8 src8p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.2))/width)
bn8 src8n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.2))/width)
bp9 src9p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.15))/width)
bn9 src9n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.15))/width)
bp10 src10p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.1))/width)
bn10 src10n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.1))/width)
bp11 src11p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.05))/width)
bn11 src11n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.05))/width)
bp12 src12p 0 v={vdd}-drop+swing*tanh((v(vd)-(0))/width)
bn12 src12n 0 v={vdd}-drop-swing*tanh((v(vd)-(0))/width)
bp13 src13p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.05))/width)
bn13 src13n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.05))/width)
bp14 src14p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.1))/width)
bn14 src14n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.1))/width)
bp15 src15p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.15))/width)
bn15 src15n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.15))/width)
bp16 src16p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.2))/width)
bn16 src16n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.2))/width)
bp17 src17p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.25))/width)
bn17 src17n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.25))/width)
bp18 src18p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.3))/width)
bn18 src18n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.3))/width)
bp19 src19p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.35))/width)
bn19 src19n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.35))/width)
bp20 src20p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.4))/width)
bn20 src20n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.4))/width)
bp21 src21p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.45))/width)
bn21 src21n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.45))/width)
bp22 src22p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.5))/width)
bn22 src22n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.5))/width)
bp23 src23p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.55))/width)
bn23 src23n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.55))/width)
bp24 src24p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.6))/width)
bn24 src24n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.6))/width)
bp25 src25p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.65))/width)
bn25 src25n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.65))/width)
bp26 src26p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.7))/width)
bn26 src26n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.7))/width)
bp27 src27p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.75))/width)
bn27 src27n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.75))/width)

* preamplifier load resistance as source resistance
rs0p src0p p0p 15.1k
rs0n src0n p0n 15.1k
rs1p src1p p1p 15.1k
rs1n src1n p1n 15.1k
rs2p src2p p2p 15.1k
rs2n src2n p2n 15.1k
rs3p src3p p3p 15.1k
rs3n src3n p3n 15.1k
rs4p src4p p4p 15.1k
rs4n src4n p4n 15.1k
rs5p src5p p5p 15.1k
rs5n src5n p5n 15.1k
rs6p src6p p6p 15.1k
rs6n src6n p6n 15.1k
rs7p src7p p7p 15.1k
rs7n src7n p7n 15.1k
rs8p src8p p8p 15.1k
rs8n src8n p8n 15.1k
rs9p src9p p9p 15.1k
rs9n src9n p9n 15.1k
rs10p src10p p10p 15.1k
rs10n src10n p10n 15.1k
rs11p src11p p11p 15.1k
rs11n src11n p11n 15.1k
rs12p src12p p12p 15.1k
rs12n src12n p12n 15.1k
rs13p src13p p13p 15.1k
rs13n src13n p13n 15.1k
rs14p src14p p14p 15.1k
rs14n src14n p14n 15.1k
rs15p src15p p15p 15.1k
rs15n src15n p15n 15.1k
rs16p src16p p16p 15.1k
rs16n src16n p16n 15.1k
rs17p src17p p17p 15.1k
rs17n src17n p17n 15.1k
rs18p src18p p18p 15.1k
rs18n src18n p18n 15.1k
rs19p src19p p19p 15.1k
rs19n src19n p19n 15.1k
rs20p src20p p20p 15.1k
rs20n src20n p20n 15.1k
rs21p src21p p21p 15.1k
rs21n src21n p21n 15.1k
rs22p src22p p22p 15.1k
rs22n src22n p22n 15.1k
rs23p src23p p23p 15.1k
rs23n src23n p23n 15.1k
rs24p src24p p24p 15.1k
rs24n src24n p24n 15.1k
rs25p src25p p25p 15.1k
rs25n src25n p25n 15.1k
rs26p src26p p26p 15.1k
rs26n src26n p26n 15.1k
rs27p src27p p27p 15.1k
rs27n src27n p27n 15.1k

xcore p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n p17p p17n p18p p18n p19p p19n p20p p20n p21p p21n p22p p22n p23p p23n p24p p24n p25p p25n p26p p26n p27p p27n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vdda 0 core

* comparator input stages on the ring and the preamplifier outputs, as in the macro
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
xring0 r0 r16 vbn vdda 0 comp_dummy
xring1 r1 r17 vbn vdda 0 comp_dummy
xring2 r2 r18 vbn vdda 0 comp_dummy
xring3 r3 r19 vbn vdda 0 comp_dummy
xring4 r4 r20 vbn vdda 0 comp_dummy
xring5 r5 r21 vbn vdda 0 comp_dummy
xring6 r6 r22 vbn vdda 0 comp_dummy
xring7 r7 r23 vbn vdda 0 comp_dummy
xring8 r8 r24 vbn vdda 0 comp_dummy
xring9 r9 r25 vbn vdda 0 comp_dummy
xring10 r10 r26 vbn vdda 0 comp_dummy
xring11 r11 r27 vbn vdda 0 comp_dummy
xring12 r12 r28 vbn vdda 0 comp_dummy
xring13 r13 r29 vbn vdda 0 comp_dummy
xring14 r14 r30 vbn vdda 0 comp_dummy
xring15 r15 r31 vbn vdda 0 comp_dummy
xpreload0 p0p p0n vbn vdda 0 comp_dummy
xpreload1 p1p p1n vbn vdda 0 comp_dummy
xpreload2 p2p p2n vbn vdda 0 comp_dummy
xpreload3 p3p p3n vbn vdda 0 comp_dummy
xpreload4 p4p p4n vbn vdda 0 comp_dummy
xpreload5 p5p p5n vbn vdda 0 comp_dummy
xpreload6 p6p p6n vbn vdda 0 comp_dummy
xpreload7 p7p p7n vbn vdda 0 comp_dummy
xpreload8 p8p p8n vbn vdda 0 comp_dummy
xpreload9 p9p p9n vbn vdda 0 comp_dummy
xpreload10 p10p p10n vbn vdda 0 comp_dummy
xpreload11 p11p p11n vbn vdda 0 comp_dummy
xpreload12 p12p p12n vbn vdda 0 comp_dummy
xpreload13 p13p p13n vbn vdda 0 comp_dummy
xpreload14 p14p p14n vbn vdda 0 comp_dummy
xpreload15 p15p p15n vbn vdda 0 comp_dummy
xpreload16 p16p p16n vbn vdda 0 comp_dummy
xpreload17 p17p p17n vbn vdda 0 comp_dummy
xpreload18 p18p p18n vbn vdda 0 comp_dummy
xpreload19 p19p p19n vbn vdda 0 comp_dummy
xpreload20 p20p p20n vbn vdda 0 comp_dummy
xpreload21 p21p p21n vbn vdda 0 comp_dummy
xpreload22 p22p p22n vbn vdda 0 comp_dummy
xpreload23 p23p p23n vbn vdda 0 comp_dummy
xpreload24 p24p p24n vbn vdda 0 comp_dummy
xpreload25 p25p p25n vbn vdda 0 comp_dummy
xpreload26 p26p p26n vbn vdda 0 comp_dummy
xpreload27 p27p p27n vbn vdda 0 comp_dummy

.control
save r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31

* fine signal k = r(k) - r(k+16) crosses at threshold 32 + k, vd = k x 12.5 mV
let tau_ns = 0
let tau = vector(16)*0
let found = 0
let k = 0
while k < 16
  let m = k + 16
  alter vd dc = $&k * 0.0125
  ac dec 40 1e6 1e11
  let h = abs(v(r$&k) - v(r$&m))
  let h0 = h[0]
  let f3 = 0
  meas ac f3 when h=h0/sqrt(2) fall=1
  if f3 > 0
    let tau_ns = max(tau_ns, 1e9 / (2 * pi * f3))
    let tau[k] = 1e9 / (2 * pi * f3)
    let found = found + 1
  end
  let k = k + 1
end

* a missed bandwidth leaves the figure out
echo "found = $&found"
if found eq 16
  echo "tau_ns = $&tau_ns"
  let k = 0
  while k < 16
    let tau_k = tau[k]
    echo "tau_ns_$&k = $&tau_k"
    let k = k + 1
  end
end
.endc
.end
