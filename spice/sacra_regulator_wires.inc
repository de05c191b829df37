* REGULATOR WITH ITS LINKS
* The drawn core leaves amp_out and gate apart; the zero-volt source joins them and is
* where the loop-gain testbench breaks the loop.
.subckt sacra_regulator_wired vramp vpuf en clamp preload_en pbias vdda vss
xregulator vramp vpuf en clamp preload_en pbias vdda vss amp_out gate sacra_regulator
vloop amp_out gate dc 0

* ESTIMATED WIRE LOADS
cgate_wire gate vss 60f
cvpuf_wire vpuf vss 250f
.ends sacra_regulator_wired
