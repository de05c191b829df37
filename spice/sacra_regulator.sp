.subckt sacra_regulator vramp vpuf en clamp preload_en pbias vdda vss
xamp vfb vramp amp_out en pbias vdda vss sacra_error_amp
xout gate vpuf vfb en clamp preload_en pbias vdda vss sacra_output_stage

* LOOP PROBE
* Zero-volt break between amplifier and pass gate. The loop-gain testbench injects here.
vloop amp_out gate dc 0

* ESTIMATED WIRE LOADS
cgate_wire gate vss 60f
cvpuf_wire vpuf vss 250f
cvfb_wire vfb vss 20f
.ends sacra_regulator
