domain ramp, 90 us code

.param code=5 t_preload_off=200u t_stop=145u t_step=100n
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ramp_bench.inc
.end
