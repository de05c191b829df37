* SACRA uniqueness: two macros with their own mismatch draws after a forced 10 us ramp
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ../build/cosim/ctrl_pair.inc
.include clock_logic.inc
.include macro_pins.inc
.include macro_pair.inc
.include host_idle.inc

.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1
.param t_start=3.525u hold_level=1

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid) v(b_dout0) v(b_dout1) v(b_dout2) v(b_dout3) v(b_dout_valid)
* The step limit stays under the co-simulation output delay. The event-driven parts
* would cut the truncation-error tolerance to 1; it stays at ngspice's default of 7,
* as in the analog-only benches.
.option xtrtol=7
.tran 100n 36u 0 11n

.control
set wr_singlescale
set wr_vecnames
run
wrdata readout_a.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)

let dout0 = v(b_dout0)
let dout1 = v(b_dout1)
let dout2 = v(b_dout2)
let dout3 = v(b_dout3)
let dout_valid = v(b_dout_valid)
wrdata readout_b.txt dout0 dout1 dout2 dout3 dout_valid
.endc
.end
