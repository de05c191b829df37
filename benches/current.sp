* SACRA supply current during the 10 us ramp, logic as kit cells
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ctrl_gates.inc
.include clock_analog.inc
.include macro_bench.inc
.include host_idle.inc

* The reset's erase ends at 3.15 us. Start is taken at 3.2 us, and ramp_done follows about
* 22.5 us later.
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1
.param t_start=3.175u hold_level=1

.save i(vdda) i(vccd) v(vccd) v(xmacro.xcore.ramp_run) v(xmacro.ramp_done)

* The step is held to 2 ns. With longer steps the solver crosses a clock edge in one step,
* the counter flops see their own new outputs and the gate-level sequence goes wrong.
.tran 50n 27u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let supply = i(vdda) + i(vccd)
wrdata supply.txt supply v(xmacro.xcore.ramp_run) v(xmacro.ramp_done)

* SUPPLY SHARES OVER THE RAMP
let half = vecmax(v(vccd)) / 2
let vdda_ua = -i(vdda) * 1e6
let vccd_ua = -i(vccd) * 1e6
let supply_ua = vdda_ua + vccd_ua
meas tran ramp_start when v(xmacro.xcore.ramp_run)=$&half rise=1
meas tran ramp_stop when v(xmacro.ramp_done)=$&half rise=1 td=$&ramp_start
meas tran ramp_vdda_ua avg vdda_ua from=$&ramp_start to=$&ramp_stop
meas tran ramp_vccd_ua avg vccd_ua from=$&ramp_start to=$&ramp_stop
meas tran ramp_mean_ua avg supply_ua from=$&ramp_start to=$&ramp_stop
.endc
.end
