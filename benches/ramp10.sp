domain ramp, 10 us code

.param code=45 t_preload_off=40u t_stop=35.4u t_step=20n
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ramp_bench.inc
.end
