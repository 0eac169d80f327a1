niata-fold front end alone, for the conversion bench's DC values
.include front_end.spice

* The conversion bench loads this circuit after its transient (`source
* front_op.sp`) and runs it at DC held inputs. It sits in a circuit of its own,
* with the same models, cells and corner, so that the transient does not
* evaluate its 469 transistors at every timepoint. Its ladder takes 20 ohm
* from each reference source and its supply 0.2 ohm from the supply source,
* as the macro's do in the fixture.

.param vcm=1.2
.options klu reltol=1e-4 noopiter

vsupa supa 0 {vdd}
vgnda vssa 0 0
vrefp refp_src 0 1.6
vrefn refn_src 0 0.8
vpd pd 0 0
vfront_p front_p 0 {vcm}
vfront_n front_n 0 {vcm}
rfront_refp refp_src front_refp 20
rfront_refn refn_src front_refn 20
rfront_supply supa front_vdda 0.2
xfront front_p front_n front_refp front_refn pd front_vdda vssa front_end
.end
