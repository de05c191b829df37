* SACRA supply current powered down, controller as kit cells alone
.include ../spice/sacra_macro.sp
.include ctrl_gates.inc
.include macro_pins.inc
.include host_idle.inc
.include ctrl_alone.inc

.param temp_code=85 t_cold=0 t_hot=60 ramp_mode=0
.param t_start=1 hold_level=0

* No ramp runs here.
rdone ramp_done 0 1k

.save i(vccd) v(busy)
* The same solver settings as the ramp current's logic run, which follow the controller's
* sequence there (current_logic.inc).
.option chgtol=1e-15 bypass=1 xtrtol=7
.tran 1n 8u 0 10n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = i(vccd)
wrdata logic.txt supply v(busy)
rusage all
.endc
