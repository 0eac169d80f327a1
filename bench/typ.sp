niata-fold ramp at typical
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include ../spice/encoder_cosim.spice
.include fixture.spice

.param vcm=1.2 period=10n tfirst=5n
.param first_index=0 count=128
.param tstart={tfirst + 4*period} tend={tstart + (count - 1)*period}
.param vstart={-0.42 + 0.84*first_index/127} vend={-0.42 + 0.84*(first_index + count - 1)/127}

* whole-converter run, see the note on options in the conversion bench
* At the default reltol with bypass, 7 of the 128 samples read one code away
* from a run at reltol 1e-4 with bypass off, so the ramp runs at the tighter
* setting. With xtrtol=7 it read the same 128 codes as with the trtol of 1
* that the encoder's bridges otherwise impose, at about half the CPU.
.options klu bypass=0 itl4=40 reltol=1e-4 xtrtol=7

* ramp from -0.42 V to +0.42 V over 128 samples, after 4 settling clocks
vvd vd_src 0 pwl(0 {vstart} {tstart} {vstart} {tend} {vend} {tend + 3*period} {vend})
vpd pd 0 0

.control
save inp_src inn_src xadc.track dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
tran 100p 1356n
let period = 10n
let first = 45n
let count = 128
let settle = 10n
echo "niata-fold samples" > samples.txt
.include read_codes.inc
.endc
.end
