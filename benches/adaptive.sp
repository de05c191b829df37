* SACRA adaptive power-up at a cold temperature code, ramp chosen by the controller
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ../build/cosim/ctrl_host_readout.inc
.include clock_logic.inc
.include macro_pins.inc
.include macro_host.inc
.include probe_cells.inc
.include health.inc

* -40 C against a cold threshold of -10 C picks the 90 us ramp.
.param temp_code=-40 t_cold=-10 t_hot=60 ramp_mode=0

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid) v(vpuf) v(ramp_sel0) v(ramp_sel1)
* The step limit stays under the co-simulation output delay. The event-driven parts
* keep XSPICE's truncation tolerance of 1: at 7 a bit cell flipped with its wordline
* low at tt in the CI run of 473db3f (simulation-cost note).
.option xtrtol=1
.tran 100n 150u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata health.txt all
meas tran ramp_sel0_v find v(ramp_sel0) at=145u
meas tran ramp_sel1_v find v(ramp_sel1) at=145u
wrdata readout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)
wrdata vpuf.txt v(vpuf)
linearize
wrdata cells.txt all
rusage all
.endc
.end
