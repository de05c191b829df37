.subckt sacra_regulator vramp vpuf en clamp preload_en pbias vdda vss amp_out gate
xamp vfb vramp amp_out en pbias vdda vss sacra_error_amp
xout gate vpuf vfb en clamp preload_en pbias vdda vss sacra_output_stage
.ends sacra_regulator
