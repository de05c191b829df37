* SACRA supply current during the 10 us ramp, controller as kit cells alone
.include ../spice/sacra_macro.sp
.include ctrl_gates.inc
.include macro_pins.inc
.include host_pins.inc
.include ctrl_alone.inc

* The host starts the controller as it starts the macro, and ramp_done rises when it
* rose in the macro run (t_done).
.param temp_code=25 t_cold=0 t_hot=60 ramp_mode=1

* HOST
xhost clk busy dout_valid host_start host_hold host_mem_en host_mem_we host_mem_addr0
+ host_mem_addr1 host_mem_addr2 host_mem_addr3 host_mem_addr4 host_mem_addr5 host_mem_wdata0
+ host_mem_wdata1 host_mem_wdata2 host_mem_wdata3 vload 0
+ sacra_host_view

* RAMP DONE
vdone done_source 0 pwl(0 0 {t_done} 0 {t_done + 1n} {vdd})
rdone done_source ramp_done 1k

.save i(vccd) v(ctl_ramp_run) v(ramp_done) v(busy)
* The step stays under the host's co-simulation delay. The smallest charges that hold state in
* this deck are the kit cells' inner nodes (a few fC); at ngspice's default charge tolerance
* (10 fC) the flops took wrong states, so it sits at 1 fC, below them. At 0.1 fC this run took
* 128 min and gave the same sequence and a logic share 0.04 uA lower (simulation-cost note).
* The event-driven host would cut the truncation tolerance to 1; it stays at ngspice's default
* of 7, as in the macro decks and the sleep bench. The trapezoid-clock run at 7 that went one
* clock ahead had its edge on the reset release; with the edge clear of it, 7 keeps the sequence
* and the logic share at a third of the time points (simulation-cost note). Bypass is on here,
* unlike the sign-off's options: this deck holds no bit cell.
.option chgtol=1e-15 bypass=1 xtrtol=7
.tran 1n {t_stop} 0 10n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = i(vccd)
wrdata logic.txt supply v(ctl_ramp_run) v(ramp_done) v(busy)
rusage all
.endc
