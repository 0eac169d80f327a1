niata-fold power-down current
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include fixture.spice

* whole-converter run, see the note on options in the conversion bench
.options klu bypass=1 itl4=40

.param vcm=1.2 period=10n tfirst=5n

* asleep throughout with the clock running
vvd vd_src 0 0.10625
vpd pd 0 {vdd}

.control
save vsupa#branch vsupd#branch
tran 100p 255n
meas tran isupa avg vsupa#branch from=55n to=255n
meas tran isupd avg vsupd#branch from=55n to=255n
let i_pd_ua = -(isupa + isupd) * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
