.subckt niata_fold vinp vinn refp refn clk pd dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda vssa vddd vssd

* track-and-hold, one per side
xthp vinp vhp track track_b vdda vssa track_hold
xthn vinn vhn track track_b vdda vssa track_hold

* reference ladder, even taps
xladder refp refn pd t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t36 t38 t40 t42 t44 t46 t48 t50 t52 t54 t56 t58 t60 t62 vdda ladder

* preamplifiers, output n carries threshold 4n - 16
xpre0 vhp vhn t8 t56 p0p p0n vbn vdda vssa preamp
xpre1 vhp vhn t10 t54 p1p p1n vbn vdda vssa preamp
xpre2 vhp vhn t12 t52 p2p p2n vbn vdda vssa preamp
xpre3 vhp vhn t14 t50 p3p p3n vbn vdda vssa preamp
xpre4 vhp vhn t16 t48 p4p p4n vbn vdda vssa preamp
xpre5 vhp vhn t18 t46 p5p p5n vbn vdda vssa preamp
xpre6 vhp vhn t20 t44 p6p p6n vbn vdda vssa preamp
xpre7 vhp vhn t22 t42 p7p p7n vbn vdda vssa preamp
xpre8 vhp vhn t24 t40 p8p p8n vbn vdda vssa preamp
xpre9 vhp vhn t26 t38 p9p p9n vbn vdda vssa preamp
xpre10 vhp vhn t28 t36 p10p p10n vbn vdda vssa preamp
xpre11 vhp vhn t30 t34 p11p p11n vbn vdda vssa preamp
xpre12 vhp vhn t32 t32 p12p p12n vbn vdda vssa preamp
xpre13 vhp vhn t34 t30 p13p p13n vbn vdda vssa preamp
xpre14 vhp vhn t36 t28 p14p p14n vbn vdda vssa preamp
xpre15 vhp vhn t38 t26 p15p p15n vbn vdda vssa preamp
xpre16 vhp vhn t40 t24 p16p p16n vbn vdda vssa preamp
xpre17 vhp vhn t42 t22 p17p p17n vbn vdda vssa preamp
xpre18 vhp vhn t44 t20 p18p p18n vbn vdda vssa preamp
xpre19 vhp vhn t46 t18 p19p p19n vbn vdda vssa preamp
xpre20 vhp vhn t48 t16 p20p p20n vbn vdda vssa preamp
xpre21 vhp vhn t50 t14 p21p p21n vbn vdda vssa preamp
xpre22 vhp vhn t52 t12 p22p p22n vbn vdda vssa preamp
xpre23 vhp vhn t54 t10 p23p p23n vbn vdda vssa preamp
xpre24 vhp vhn t56 t8 p24p p24n vbn vdda vssa preamp
xpre25 vhp vhn t58 t6 p25p p25n vbn vdda vssa preamp
xpre26 vhp vhn t60 t4 p26p p26n vbn vdda vssa preamp
xpre27 vhp vhn t62 t2 p27p p27n vbn vdda vssa preamp

* folders and interpolation ring
xcore p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n p17p p17n p18p p18n p19p p19n p20p p20n p21p p21n p22p p22n p23p p23n p24p p24n p25p p25n p26p p26n p27p p27n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vdda vssa core

* ring node wire loads, 100 um to the comparator row at 0.08 fF/um
cw_r0 r0 vssa 8f
cw_r1 r1 vssa 8f
cw_r2 r2 vssa 8f
cw_r3 r3 vssa 8f
cw_r4 r4 vssa 8f
cw_r5 r5 vssa 8f
cw_r6 r6 vssa 8f
cw_r7 r7 vssa 8f
cw_r8 r8 vssa 8f
cw_r9 r9 vssa 8f
cw_r10 r10 vssa 8f
cw_r11 r11 vssa 8f
cw_r12 r12 vssa 8f
cw_r13 r13 vssa 8f
cw_r14 r14 vssa 8f
cw_r15 r15 vssa 8f
cw_r16 r16 vssa 8f
cw_r17 r17 vssa 8f
cw_r18 r18 vssa 8f
cw_r19 r19 vssa 8f
cw_r20 r20 vssa 8f
cw_r21 r21 vssa 8f
cw_r22 r22 vssa 8f
cw_r23 r23 vssa 8f
cw_r24 r24 vssa 8f
cw_r25 r25 vssa 8f
cw_r26 r26 vssa 8f
cw_r27 r27 vssa 8f
cw_r28 r28 vssa 8f
cw_r29 r29 vssa 8f
cw_r30 r30 vssa 8f
cw_r31 r31 vssa 8f

* fine comparators on the ring
xfine0 r0 r16 latch fine0 fineb0 done0 vbn vdda vssa strongarm
xfine1 r1 r17 latch fine1 fineb1 done1 vbn vdda vssa strongarm
xfine2 r2 r18 latch fine2 fineb2 done2 vbn vdda vssa strongarm
xfine3 r3 r19 latch fine3 fineb3 done3 vbn vdda vssa strongarm
xfine4 r4 r20 latch fine4 fineb4 done4 vbn vdda vssa strongarm
xfine5 r5 r21 latch fine5 fineb5 done5 vbn vdda vssa strongarm
xfine6 r6 r22 latch fine6 fineb6 done6 vbn vdda vssa strongarm
xfine7 r7 r23 latch fine7 fineb7 done7 vbn vdda vssa strongarm
xfine8 r8 r24 latch fine8 fineb8 done8 vbn vdda vssa strongarm
xfine9 r9 r25 latch fine9 fineb9 done9 vbn vdda vssa strongarm
xfine10 r10 r26 latch fine10 fineb10 done10 vbn vdda vssa strongarm
xfine11 r11 r27 latch fine11 fineb11 done11 vbn vdda vssa strongarm
xfine12 r12 r28 latch fine12 fineb12 done12 vbn vdda vssa strongarm
xfine13 r13 r29 latch fine13 fineb13 done13 vbn vdda vssa strongarm
xfine14 r14 r30 latch fine14 fineb14 done14 vbn vdda vssa strongarm
xfine15 r15 r31 latch fine15 fineb15 done15 vbn vdda vssa strongarm

* coarse comparators on preamps 16, 32 and 48
xcoarse0 p8p p8n latch coarse0 coarseb0 done16 vbn vdda vssa strongarm
xcoarse1 p12p p12n latch coarse1 coarseb1 done17 vbn vdda vssa strongarm
xcoarse2 p16p p16n latch coarse2 coarseb2 done18 vbn vdda vssa strongarm

* range comparators on preamps 0 and 64
xrange0 p4p p4n latch range0 rangeb0 done19 vbn vdda vssa strongarm
xrange1 p20p p20n latch range1 rangeb1 done20 vbn vdda vssa strongarm

* comparator inputs on the other preamps, for equal settling
xdummy0 p0p p0n vbn vdda vssa comp_dummy
xdummy1 p1p p1n vbn vdda vssa comp_dummy
xdummy2 p2p p2n vbn vdda vssa comp_dummy
xdummy3 p3p p3n vbn vdda vssa comp_dummy
xdummy5 p5p p5n vbn vdda vssa comp_dummy
xdummy6 p6p p6n vbn vdda vssa comp_dummy
xdummy7 p7p p7n vbn vdda vssa comp_dummy
xdummy9 p9p p9n vbn vdda vssa comp_dummy
xdummy10 p10p p10n vbn vdda vssa comp_dummy
xdummy11 p11p p11n vbn vdda vssa comp_dummy
xdummy13 p13p p13n vbn vdda vssa comp_dummy
xdummy14 p14p p14n vbn vdda vssa comp_dummy
xdummy15 p15p p15n vbn vdda vssa comp_dummy
xdummy17 p17p p17n vbn vdda vssa comp_dummy
xdummy18 p18p p18n vbn vdda vssa comp_dummy
xdummy19 p19p p19n vbn vdda vssa comp_dummy
xdummy21 p21p p21n vbn vdda vssa comp_dummy
xdummy22 p22p p22n vbn vdda vssa comp_dummy
xdummy23 p23p p23n vbn vdda vssa comp_dummy
xdummy24 p24p p24n vbn vdda vssa comp_dummy
xdummy25 p25p p25n vbn vdda vssa comp_dummy
xdummy26 p26p p26n vbn vdda vssa comp_dummy
xdummy27 p27p p27n vbn vdda vssa comp_dummy

* bias and clocks
xbias pd vbn vdda vssa bias
xclock clk pd done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13 done14 done15 done16 done17 done18 done19 done20 track track_b latch clk_enc vdda vssa clock_gen

* encoder
* The deck chooses encoder_logic: the cosimulated logic of encoder_cosim.spice,
* or the routed cells on vddd in the power-down and power benches.
xencoder clk_enc pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 coarse0 coarse1 coarse2 range0 range1 dout0 dout1 dout2 dout3 dout4 dout5 ovr vddd vssd encoder_logic

.ends
