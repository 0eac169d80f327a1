.subckt core p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n p17p p17n p18p p18n p19p p19n p20p p20n p21p p21n p22p p22n p23p p23n p24p p24n p25p p25n p26p p26n p27p p27n r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vdda vssa

* Preamp output n carries threshold k = 4n - 16. Folder i takes
* n = i, i + 4, ... i + 24 and drives ring nodes 4i and 4i + 16.

* folders
xfolder0 p0p p0n p4p p4n p8p p8n p12p p12n p16p p16n p20p p20n p24p p24n r0 r16 vbn vdda vssa folder
xfolder1 p1p p1n p5p p5n p9p p9n p13p p13n p17p p17n p21p p21n p25p p25n r4 r20 vbn vdda vssa folder
xfolder2 p2p p2n p6p p6n p10p p10n p14p p14n p18p p18n p22p p22n p26p p26n r8 r24 vbn vdda vssa folder
xfolder3 p3p p3n p7p p7n p11p p11n p15p p15n p19p p19n p23p p23n p27p p27n r12 r28 vbn vdda vssa folder

* interpolation ring
xring r0 r4 r8 r12 r16 r20 r24 r28 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vssa interpolator

.ends
