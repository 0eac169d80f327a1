niata-fold conversion of levels and a 49 MHz burst
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include ../spice/encoder_cosim.spice
.include fixture.spice

.param vcm=1.2 period=10n tfirst=5n
.param first_index=0 count=58
.param shift={first_index*period}

* whole-converter run, see the note on options below
.options klu bypass=0 itl4=40 reltol=1e-4 xtrtol=7

* mid-code levels in alternating order, levels beyond full scale, a sample
* 0.02 LSB above threshold 40 followed by a full-scale step, the dynamic pairs,
* then the tone
* Each pair holds 0.3 LSB above threshold 24, 33, 40 or 48 after a sample half a
* fold above it and again after one half a fold below, so that every fine
* comparator decided the opposite way before the two.
* The stimulus is a function of time + shift, so a run of samples can start
* anywhere with the four samples before it as its settling clocks.
bvd vd_src 0 v={pwl(time + shift,
+ 0.0n, -0.39375, 46.0n, -0.39375, 46.1n, 0.39375, 56.0n, 0.39375,
+ 56.1n, -0.29375, 66.0n, -0.29375, 66.1n, 0.29375, 76.0n, 0.29375,
+ 76.1n, -0.19375, 86.0n, -0.19375, 86.1n, 0.19375, 96.0n, 0.19375,
+ 96.1n, -0.09375, 106.0n, -0.09375, 106.1n, 0.09375, 116.0n, 0.09375,
+ 116.1n, -0.00625, 126.0n, -0.00625, 126.1n, 0.00625, 136.0n, 0.00625,
+ 136.1n, -0.34375, 146.0n, -0.34375, 146.1n, 0.34375, 156.0n, 0.34375,
+ 156.1n, -0.24375, 166.0n, -0.24375, 166.1n, 0.24375, 176.0n, 0.24375,
+ 176.1n, -0.14375, 186.0n, -0.14375, 186.1n, 0.14375, 196.0n, 0.14375,
+ 196.1n, -0.04375, 206.0n, -0.04375, 206.1n, 0.04375, 216.0n, 0.04375,
+ 216.1n, 0.45000, 226.0n, 0.45000, 226.1n, -0.45000, 236.0n, -0.45000,
+ 236.1n, 0.60000, 246.0n, 0.60000, 246.1n, -0.60000, 256.0n, -0.60000,
+ 256.1n, 0.80000, 266.0n, 0.80000, 266.1n, -0.80000, 276.0n, -0.80000,
+ 276.1n, 0.10025, 286.0n, 0.10025, 286.1n, -0.39000, 296.0n, -0.39000,
+ 296.1n, 0.10375, 306.0n, 0.10375, 306.1n, -0.09625, 316.0n, -0.09625,
+ 316.1n, -0.29625, 326.0n, -0.29625, 326.1n, -0.09625, 336.0n, -0.09625,
+ 336.1n, 0.21625, 346.0n, 0.21625, 346.1n, 0.01625, 356.0n, 0.01625,
+ 356.1n, -0.18375, 366.0n, -0.18375, 366.1n, 0.01625, 376.0n, 0.01625,
+ 376.1n, 0.30375, 386.0n, 0.30375, 386.1n, 0.10375, 396.0n, 0.10375,
+ 396.1n, -0.09625, 406.0n, -0.09625, 406.1n, 0.10375, 416.0n, 0.10375,
+ 416.1n, 0.40375, 426.0n, 0.40375, 426.1n, 0.20375, 436.0n, 0.20375,
+ 436.1n, 0.00375, 446.0n, 0.00375, 446.1n, 0.20375, 456.0n, 0.20375,
+ 456.1n, 0.00000, 1u, 0.00000)
+ + (time + shift > 461n ? 0.39*sin(2*pi*49.21875meg*(time + shift - 461n)) : 0)}
vpd pd 0 0

* The front end alone at a DC held input, for the ring's static values, is a
* circuit of its own (front_op.sp), loaded after the transient.

.csparam first_sample={first_index}

* KLU halves the solver time of this size of circuit, and up to 40 iterations
* are tried before a timepoint is cut. The default reltol settles the hold and
* ring nodes near 1.2 V only within about 1.2 mV: two runs of the same pair
* samples split differently gave the largest droop as 1.9 and 3.3 mV and the
* largest dynamic error as 0.27 and 0.18 LSB, against 0.81 mV and 0.22 LSB
* with reltol ten times tighter and bypass off. The cosimulated encoder's
* bridges make ngspice cut trtol to 1, which with the tight reltol took 2.6
* times the CPU of the default; xtrtol=7 gives the timestep control back its
* usual trtol at the tight reltol. Against trtol 1, at ss_cold and ss_hot
* every code and the aperture and track figures were the same, and the droop
* and dynamic error moved by under 0.5 %, at about half the CPU.

.control
save inp_src inn_src xadc.vhp xadc.vhn xadc.track xadc.latch dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
save xadc.r0 xadc.r1 xadc.r2 xadc.r3 xadc.r4 xadc.r5 xadc.r6 xadc.r7 xadc.r8 xadc.r9 xadc.r10 xadc.r11 xadc.r12 xadc.r13 xadc.r14 xadc.r15 xadc.r16 xadc.r17 xadc.r18 xadc.r19 xadc.r20 xadc.r21 xadc.r22 xadc.r23 xadc.r24 xadc.r25 xadc.r26 xadc.r27 xadc.r28 xadc.r29 xadc.r30 xadc.r31
tran 100p 646n
set tranplot = $curplot
let period = 10n
let first = 45n
let count = 58
let settle = 10n
echo "niata-fold samples" > samples.txt
.include read_codes.inc
.include read_track.inc
let pair_first = 26
let pair_count = 16
.include read_dynamic.inc

.endc
.end
