* SACRA checkerboard and inverse through the memory port at 20 MHz
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ../build/cosim/ctrl_host_settled.inc
.include clock_logic.inc
.include macro_pins.inc
.include macro_host.inc
.include probe_cells.inc
.include health.inc

* SETTLED START
* The deck starts where a power-up with the forced 10 us ramp leaves the macro in HOLD: the
* controller's registers (ctrl_host_settled), the domain regulated, the ramp's done latch set and
* every cell resolved. The operating point holds the latches and releases them when the run starts.
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1
.include settled_start.inc

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)
* strobe and sense-amplifier inputs
.save v(xcore.sae) v(xcore.xanalog.xcol.dbl0) v(xcore.xanalog.xcol.dblb0) v(xcore.xanalog.xcol.dbl1)
+ v(xcore.xanalog.xcol.dblb1) v(xcore.xanalog.xcol.dbl2) v(xcore.xanalog.xcol.dblb2)
+ v(xcore.xanalog.xcol.dbl3) v(xcore.xanalog.xcol.dblb3)
* The step limit stays under the co-simulation output delay. The event-driven parts
* keep XSPICE's truncation tolerance of 1: at 7, bit cells flipped with their wordline
* low at ff_hot and fs_hot, and words were lost (simulation-cost note).
.option xtrtol=1
.tran 100n 14.5u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata health.txt all
wrdata readout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)
wrdata sense.txt v(xcore.sae) v(xcore.xanalog.xcol.dbl0) v(xcore.xanalog.xcol.dblb0) v(xcore.xanalog.xcol.dbl1) v(xcore.xanalog.xcol.dblb1) v(xcore.xanalog.xcol.dbl2) v(xcore.xanalog.xcol.dblb2) v(xcore.xanalog.xcol.dbl3) v(xcore.xanalog.xcol.dblb3)
rusage all
.endc
.end
