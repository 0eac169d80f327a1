.subckt front_end vhp vhn refp refn pd vdda vssa

* The blocks of the macro's front end, connected as in niata_fold, without
* its track-and-hold, comparators and clocks. The conversion bench drives the
* held inputs from DC sources for the ring's static values.

* bias and ladder
xbias pd vbn vdda vssa bias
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

.ends
