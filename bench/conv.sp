niata-fold conversion of levels and a 49 MHz burst
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include ../spice/encoder_cosim.spice
.include fixture.spice

.param vcm=1.2 period=10n tfirst=5n
.param first_index=0 count=42
.param shift={first_index*period}

* whole-converter run, see the note on options below
.options klu bypass=1 itl4=40

* mid-code levels in alternating order, levels beyond full scale, a sample
* 0.02 LSB above threshold 40 followed by a full-scale step, then the tone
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
+ 296.1n, 0.00000, 1u, 0.00000)
+ + (time + shift > 301n ? 0.39*sin(2*pi*49.21875meg*(time + shift - 301n)) : 0)}
vpd pd 0 0

* KLU halves the solver time of this size of circuit. Devices whose terminals
* have not moved are bypassed, and up to 40 iterations are tried before a
* timepoint is cut. Together they took a third off a whole-converter run.

.control
save inp_src inn_src xadc.vhp xadc.vhn xadc.track dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
tran 100p 486n
let period = 10n
let first = 45n
let count = 42
let settle = 10n
echo "niata-fold samples" > samples.txt
.include read_codes.inc
.include read_track.inc

.endc
.end
