niata-fold wake-up from power-down
.include ../spice/core.spice
.include ../spice/niata_fold.spice
.include ../spice/encoder_cosim.spice
.include fixture.spice

* whole-converter run, see the note on options in the conversion bench
.options klu bypass=1 itl4=40

.param vcm=1.2 period=10n tfirst=5n trelease=107n

* code 40.5, held throughout
vvd vd_src 0 0.10625

* asleep from the start, released while clk is high
vpd pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
rpd pd_src pd 100

.control
save inp_src inn_src xadc.track xadc.clk_enc xadc.latch dout0 dout1 dout2 dout3 dout4 dout5 ovr vdda
tran 100p 0.42u
let period = 10n
let first = 115n
let count = 28
let settle = 10n
echo "niata-fold samples" > samples.txt
echo "release 107e-9" >> samples.txt
.include read_codes.inc

* narrowest high phase of the gated clocks after release, a runt included
let release = 107n
let gated_high_ns = 100
foreach clock xadc.clk_enc xadc.latch
  let k = 1
  while k <= 4
    let rising = 0
    let falling = 0
    meas tran rising when v($clock)=$&half rise=$&k td=$&release
    meas tran falling when v($clock)=$&half fall=1 td=$&rising
    let width = (falling - rising) * 1e9
    if width < gated_high_ns
      let gated_high_ns = width
    end
    let k = k + 1
  end
end
echo "gated_high_ns = $&gated_high_ns"
.endc
.end
