niata-fold power while converting
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include fixture.spice
* the routed encoder on vddd, from make encoder_cells
.include ../build/flow/encoder_cells.spice

* whole-converter run, see the note on options in the conversion bench
.options klu bypass=1 itl4=40

.param vcm=1.2 period=10n tfirst=5n

* coherent tone, 63 cycles in 128 samples
vvd vd_src 0 sin(0 0.39 49.21875meg)
vpd pd 0 0

.control
save vsupa#branch vsupd#branch vrefp#branch vrefn#branch refp refn vdda
tran 100p 255n
let p_refp = -v(refp) * vrefp#branch
let p_refn = -v(refn) * vrefn#branch
meas tran isupa avg vsupa#branch from=55n to=255n
meas tran isupd avg vsupd#branch from=55n to=255n
meas tran prefp avg p_refp from=55n to=255n
meas tran prefn avg p_refn from=55n to=255n
meas tran vsupply avg v(vdda) from=55n to=255n
let p_mw = (-(isupa + isupd) * vsupply + prefp + prefn) * 1e3
echo "p_mw = $&p_mw"
let p_vddd_mw = -isupd * vsupply * 1e3
echo "p_vddd_mw = $&p_vddd_mw"
.endc
.end
