* SACRA remanence: write a pattern, power down, power up at once, then the inverse, reset in HOLD, power up
.include ../spice/sacra_macro.sp
.include ../spice/sacra_analog.sp
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ../build/cosim/ctrl_host_remanence_settled.inc
.include clock_logic.inc
.include macro_pins.inc
.include macro_host.inc
.include probe_cells.inc
.include health.inc

* The host resets the macro in HOLD through an open drain on rst_n, against the 1k of the
* power-on reset source.
sreset rst_n 0 host_reset 0 reset_drain
.model reset_drain sw vt={vdd/2} vh=0 ron=10 roff=1g

* SETTLED START
* The first pattern is written from HOLD over the regulated domain, where a power-up with the
* forced 10 us ramp leaves the macro (ctrl_host_remanence_settled). The operating point holds the
* latches and releases them when the run starts.
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1
.include settled_start.inc

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid) v(vpuf)
* The step limit stays under the co-simulation output delay. The event-driven parts
* would cut the truncation-error tolerance to 1; it stays at ngspice's default of 7,
* as in the analog-only benches.
.option xtrtol=7
.tran 100n 84u 0 11n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata health.txt all
wrdata readout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid)
* The domain held up after the last readout: an analog figure that the mismatch moves.
meas tran vpuf_v find v(vpuf) at=83u
rusage all
.endc
.end
