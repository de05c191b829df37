domain ramp, 50 us code

.param code=9 t_preload_off=100u t_stop=88u t_step=50n
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ramp_bench.inc
.end
