* SACRA supply current powered down, logic as kit cells
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ctrl_gates.inc
.include clock_analog.inc
.include macro_bench.inc
.include host_idle.inc

* The reset runs the erase, after which the macro sits in OFF with the clock and the bias sink still running.
.param temp_code=85 t_cold=0 t_hot=60 ramp_mode=0
.param t_start=1 hold_level=0

.save i(vdda) i(vccd) v(busy)

* At ngspice's default charge tolerance (10 fC) the kit-cell flops took wrong states and the
* erase after reset ended at 3.05 us; at 0.1 fC, below the charge on their inner nodes and on the
* bit cells' nodes, it ends at 3.25 us as the controller's sequence sets it (simulated-logic
* note). Bypass is on here, unlike the sign-off's options: the run that gave that sequence
* (16.7 min) had it on.
.option chgtol=1e-16 bypass=1
.tran 20n 8u 0 2n
.csparam half_vdd={vdd/2}
.control
run

* ERASE AFTER RESET
* From the release of rst_n at 125.5 ns to the fall of busy.
meas tran busy_end when v(busy)=$&half_vdd fall=last
let erase_us = (busy_end - 125.5e-9) * 1e6
print erase_us

* POWERED DOWN
* The measures run here, on the saved currents: under a control block the .meas cards'
* par() expressions found no vectors and the run gave no value.
meas tran vdda_avg avg i(vdda) from=6e-6 to=8e-6
meas tran vccd_avg avg i(vccd) from=6e-6 to=8e-6
let vdda_ua = -vdda_avg * 1e6
let vccd_ua = -vccd_avg * 1e6
let supply_ua = vdda_ua + vccd_ua
print vdda_ua vccd_ua supply_ua
rusage all
.endc
.end
