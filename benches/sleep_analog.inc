* SACRA supply current powered down, macro with the controller co-simulated
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include clock_logic.inc
.include macro_pins.inc
.include macro_host.inc

* The idle host never starts the macro, so after the erase that follows reset it sits in OFF
* with the clock and the bias sink running.
.param temp_code=85 t_cold=0 t_hot=60 ramp_mode=0

* SENSE-AMPLIFIER OUTPUT LATCHES
* With set and reset low from the first instant, the operating point put every output latch at
* its balance point, and the solver's 11 ns steps held it there, drawing 34 uA a latch (ff_hot,
* 136 uA in all). A chip's noise resolves it at once, so each latch starts from a state.
.ic v(sa_out0)=0 v(sa_out1)=0 v(sa_out2)=0 v(sa_out3)=0

.save i(vdda) i(vccd) v(busy)
.option xtrtol=7
.tran 100n 8u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = i(vdda) + i(vccd)
wrdata analog.txt supply v(busy)
rusage all
.endc
