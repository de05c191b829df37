* Each deck sets code, t_preload_off, t_stop and t_step, and includes the regulator and the array first.
.include ramp_controls.inc
.csparam t_bias={t_bias}
.csparam t_ramp={t_ramp}
.csparam t_preload_off={t_preload_off}
.csparam t_stop={t_stop}
.csparam t_step={t_step}

* RAMP, REGULATOR AND ARRAY
* Wordline selects are held high, so every wordline stays low, and the bitlines are held at 0 V as in RAMP.
xramp ibias vref bias_en arm run code0 code1 code2 code3 code4 code5 vramp ramp_done pbias vdda 0 sacra_ramp
xreg vramp vpuf en clamp preload_en pbias vdda 0 sacra_regulator_wired
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ high high high high high high high high high high high high high high high high
+ high high vpuf vdda 0 sacra_array

* CELL STATES
* A run without mismatch has perfectly symmetric cells, which stay at their metastable point and draw
* crowbar current from vpuf. Weak pulls resolve every cell early in the ramp and carry no current after.
.include cell_pulls.inc

.save v(vpuf) v(vramp) v(ramp_done) v(xreg.gate) i(vdd)
* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
tran $&t_step $&t_stop

* POWERED DOWN
let off_from = t_bias/5
meas tran off_supply avg i(vdd) from=$&off_from to=$&t_bias
let off_current_ua = -off_supply*1e6

* BIAS AND START
let bias_end = t_ramp-10e-9
meas tran vpuf_bias find v(vpuf) at=$&bias_end
meas tran vramp_bias find v(vramp) at=$&bias_end
meas tran vpuf_bias_peak max v(vpuf) from=$&t_bias to=$&t_ramp
let vpuf_bias_peak_mv = vpuf_bias_peak*1e3
let pedestal_mv = vramp_bias*1e3
meas tran t150 when v(vpuf)=0.15 rise=1 from=$&t_ramp
let vpuf_bias_mv = vpuf_bias*1e3
let delay150_us = (t150-t_ramp)*1e6

* LAG AT 10 AND 90 PERCENT
meas tran domain10 when v(vpuf)=0.15 rise=1 from=$&t_ramp
meas tran domain90 when v(vpuf)=1.35 rise=1 from=$&t_ramp
meas tran ramp10 when v(vramp)=0.06 rise=1 from=$&t_ramp
meas tran ramp90 when v(vramp)=0.54 rise=1 from=$&t_ramp
let lag10_us = (domain10-ramp10)*1e6
let lag90_us = (domain90-ramp90)*1e6
let lag_change_us = lag10_us-lag90_us

* RAMP SUPPLY
meas tran done_time when v(ramp_done)=0.9 rise=1 from=$&t_ramp
meas tran ramp_supply avg i(vdd) from=$&t_ramp to=$&done_time
let ramp_supply_ua = -ramp_supply*1e6

* DONE EDGES
let high = v(ramp_done) gt 0.9
let last = length(high)-1
let steps = abs(high[1,last]-high[0,last-1])
let done_edges = floor(mean(steps)*last+0.5)-1

* SETTLE
let settle_from = done_time+1e-6
let settle_to = done_time+5e-6
meas tran settle_pp pp v(vpuf) from=$&settle_from to=$&settle_to
meas tran gate_settle find v(xreg.gate) at=$&settle_to
let ripple_mv = settle_pp*1e3
let gate_v = gate_settle

* PEAK AFTER RAMP_DONE
* The overshoot at the end of the ramp falls inside SETTLE, before the first access.
meas tran end_peak max v(vpuf) from=$&done_time
let end_peak_v = end_peak
print vpuf_bias_mv vpuf_bias_peak_mv pedestal_mv delay150_us lag10_us lag90_us lag_change_us done_edges ripple_mv gate_v end_peak_v ramp_supply_ua off_current_ua

set wr_singlescale
set wr_vecnames
wrdata vpuf.txt v(vpuf)
.endc
