* SACRA supply current during the 10 us ramp, macro with the controller co-simulated
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include clock_logic.inc
.include macro_pins.inc
.include macro_host.inc
.include probe_cells.inc
.include health.inc

* The host starts the forced 10 us ramp once the erase after reset is over. The run ends
* 1 us after ramp_done at ss_cold, the slowest corner.
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1

.save i(vdda) i(vccd) v(ctl_ramp_run) v(ramp_done) v(busy)
.option xtrtol=7
.tran 100n 28u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata health.txt all
let supply = i(vdda) + i(vccd)
wrdata analog.txt supply v(ctl_ramp_run) v(ramp_done) v(busy)
rusage all
.endc
