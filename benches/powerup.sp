* SACRA power-up readout after a forced 10 us ramp
* The run ends 2 us after the readout at ss_cold, the slowest ramp.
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

* Forced 10 us ramp. The host keeps hold high, so the domain stays up after the readout.
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid) v(vpuf) v(ctl_wl_n0)
* The step limit stays under the co-simulation output delay. The event-driven parts
* keep XSPICE's truncation tolerance of 1: at 7, bit cells flipped with their wordline
* low at ff_hot, and one sample read 8 bits wrong (simulation-cost note).
.option xtrtol=1
.tran 100n 38u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* DOMAIN FROM THE FIRST ACCESS
* The first access reads row 0. The domain stays in HOLD to the end of the run.
meas tran first_access when v(ctl_wl_n0)=0.85 fall=1
meas tran domain_peak_v max v(vpuf) from=$&first_access

wrdata health.txt all
wrdata readout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)
linearize
wrdata cells.txt all
rusage all
.endc
.end
