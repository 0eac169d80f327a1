niata-fold on a recorded waveform
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include ../spice/encoder_cosim.spice
.include fixture.spice

.param vcm=1.2 period=10n tfirst=5n
.param first_index=0 count=128

* whole-converter run, see the note on options in the conversion bench
* At the default reltol a change of 1 nV in two of the record's levels moved
* another sample, 0.25 LSB above threshold 6, by one code, so the record runs
* at the ramp's setting.
.options klu bypass=0 itl4=40 reltol=1e-4 xtrtol=7

* vd from the waveform file that the model reads too, about vcm
* The stimulus sets leading, the waveform's samples ahead of the first one read
* here, and gives vd as a function of time + shift, so that a run of samples
* can start anywhere with the four samples before it as its settling clocks.
.include $SIGNOFF_DIR/stimulus.inc
.param shift={(leading + first_index - 4)*period}
vpd pd 0 0

.control
save inp_src inn_src xadc.track dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
tran 100p 1336n
let period = 10n
let first = 45n
let count = 128
let settle = 10n
echo "niata-fold samples" > samples.txt
.include read_codes.inc
.endc
.end
