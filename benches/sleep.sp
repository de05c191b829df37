* SACRA supply current powered down, logic as kit cells
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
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
.meas tran busy_end when v(busy)={vdd/2} fall=last
.meas tran vdda_ua avg par('-i(vdda)*1e6') from=6u to=8u
.meas tran vccd_ua avg par('-i(vccd)*1e6') from=6u to=8u
.meas tran supply_ua param='vdda_ua+vccd_ua'

.csparam half_vdd={vdd/2}
.control
run

* Erase after reset, from the release of rst_n at 125.5 ns to the fall of busy. A .meas card
* with param= that names another measure failed here under a control block.
meas tran busy_fall when v(busy)=$&half_vdd fall=last
let erase_us = (busy_fall - 125.5e-9) * 1e6
print erase_us
rusage all
.endc
.end
