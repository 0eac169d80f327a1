niata-fold wake-up from power-down
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include fixture.spice

* whole-converter run, see the note on options in the conversion bench
.options bypass=1 itl4=40

.param vcm=1.2 period=10n tfirst=5n trelease=102n

* code 40.5, held throughout
vvd vd_src 0 0.10625

* asleep from the start, released between clock edges
vpd pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
rpd pd_src pd 100

.control
save inp_src inn_src xadc.track dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
tran 100p 0.41u
let period = 10n
let first = 105n
let count = 28
let settle = 10n
echo "niata-fold samples" > samples.txt
echo "release 102e-9" >> samples.txt
.include read_codes.inc
.endc
.end
