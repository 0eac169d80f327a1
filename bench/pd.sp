niata-fold power-down current
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include fixture.spice
* the routed encoder on vddd, from make encoder_cells
.include ../build/flow/encoder_cells.spice

* whole-converter run, see the note on options in the conversion bench
.options klu bypass=1 itl4=40

.param vcm=1.2 period=10n tfirst=5n

* converting, then asleep from 52 ns with the clock running
* The run enters power-down from operation, because from an operating point
* the clock gate's latches can start set and pass the first clocks.
vvd vd_src 0 0.10625
vpd pd_src 0 pwl(0 0 52n 0 52.1n {vdd})
rpd pd_src pd 100

.control
save vsupa#branch vsupd#branch
tran 100p 355n
meas tran isupa avg vsupa#branch from=155n to=355n
meas tran isupd avg vsupd#branch from=155n to=355n
let i_pd_ua = -(isupa + isupd) * 1e6
echo "i_pd_ua = $&i_pd_ua"
let i_vddd_ua = -isupd * 1e6
echo "i_vddd_ua = $&i_vddd_ua"
.endc
.end
