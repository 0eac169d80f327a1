niata-fold folding core alone, preamplifier outputs from shaped sources on a slow sweep
.include ../spice/folder.spice
.include ../spice/interpolator.spice
.include ../spice/core.spice

* supply and tail bias, one 10 uA unit
vdda vdda 0 {vdd}
ibias vdda vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier n at threshold k = 4n - 16, vd = (k - 32) x 12.5 mV, shaped like the schematic preamp at tt:
* 0.6 V tanh((vd - threshold) / 0.232 V) differential, slope 2.6, 0.39 V below vdda
.param swing=0.3 width=0.232 drop=0.39
vd vd 0 0
bp0 p0p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.6))/width)
bn0 p0n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.6))/width)
bp1 p1p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.55))/width)
bn1 p1n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.55))/width)
bp2 p2p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.5))/width)
bn2 p2n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.5))/width)
bp3 p3p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.45))/width)
bn3 p3n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.45))/width)
bp4 p4p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.4))/width)
bn4 p4n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.4))/width)
bp5 p5p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.35))/width)
bn5 p5n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.35))/width)
bp6 p6p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.3))/width)
bn6 p6n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.3))/width)
bp7 p7p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.25))/width)
bn7 p7n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.25))/width)
bp8 p8p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.2))/width)
bn8 p8n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.2))/width)
bp9 p9p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.15))/width)
bn9 p9n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.15))/width)
bp10 p10p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.1))/width)
bn10 p10n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.1))/width)
bp11 p11p 0 v={vdd}-drop+swing*tanh((v(vd)-(-0.05))/width)
bn11 p11n 0 v={vdd}-drop-swing*tanh((v(vd)-(-0.05))/width)
bp12 p12p 0 v={vdd}-drop+swing*tanh((v(vd)-(0))/width)
bn12 p12n 0 v={vdd}-drop-swing*tanh((v(vd)-(0))/width)
bp13 p13p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.05))/width)
bn13 p13n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.05))/width)
bp14 p14p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.1))/width)
bn14 p14n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.1))/width)
bp15 p15p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.15))/width)
bn15 p15n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.15))/width)
bp16 p16p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.2))/width)
bn16 p16n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.2))/width)
bp17 p17p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.25))/width)
bn17 p17n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.25))/width)
bp18 p18p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.3))/width)
bn18 p18n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.3))/width)
bp19 p19p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.35))/width)
bn19 p19n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.35))/width)
bp20 p20p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.4))/width)
bn20 p20n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.4))/width)
bp21 p21p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.45))/width)
bn21 p21n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.45))/width)
bp22 p22p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.5))/width)
bn22 p22n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.5))/width)
bp23 p23p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.55))/width)
bn23 p23n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.55))/width)
bp24 p24p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.6))/width)
bn24 p24n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.6))/width)
bp25 p25p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.65))/width)
bn25 p25n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.65))/width)
bp26 p26p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.7))/width)
bn26 p26n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.7))/width)
bp27 p27p 0 v={vdd}-drop+swing*tanh((v(vd)-(0.75))/width)
bn27 p27n 0 v={vdd}-drop-swing*tanh((v(vd)-(0.75))/width)

xcore p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n p17p p17n p18p p18n p19p p19n p20p p20n p21p p21n p22p p22n p23p p23n p24p p24n p25p p25n p26p p26n p27p p27n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vdda 0 core

.control
save vd r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31
* full scale and half an LSB beyond, starting off the grid of thresholds so no point lands on a crossing
dc vd -0.4063 0.4063 0.0009
let np = length(vd)
let dv = vd[1,np-1] - vd[0,np-2]
let crossings = 0
let gain_min = 1e9
let f = v(r0) - v(r16)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r1) - v(r17)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r2) - v(r18)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r3) - v(r19)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r4) - v(r20)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r5) - v(r21)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r6) - v(r22)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r7) - v(r23)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r8) - v(r24)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r9) - v(r25)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r10) - v(r26)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r11) - v(r27)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r12) - v(r28)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r13) - v(r29)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r14) - v(r30)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
let f = v(r15) - v(r31)
let p = f[0,np-2] * f[1,np-1]
let g = abs(f[1,np-1] - f[0,np-2]) / dv + 1e9 * (p ge 0)
let crossings = crossings + mean(p lt 0) * (np - 1)
let gain_min = min(gain_min, vecmin(g))
* a lost or extra crossing voids the gain
if abs(crossings - 65) > 0.5
  let gain_min = 0
end
echo "crossings = $&crossings"
echo "gain_min = $&gain_min"
.endc
.end
