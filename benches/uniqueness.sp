* SACRA uniqueness: two chips, each with its own ramp, regulator, array and mismatch draw, after a 10 us ramp
* The controls of the 10 us code reach both chips from one set of sources. The response is read from
* the cell nodes: row powerup_readout shows that the readout returns them bit for bit.
.param code=45 t_preload_off=30u t_stop=27u
.csparam t_stop={t_stop}
.csparam t_probe={t_stop-10n}
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp
.include ramp_controls.inc
.include probe_pair.inc

* CHIP A
* Wordline selects are held high, so every wordline stays low, and the bitlines are held at 0 V as in RAMP.
xramp_a ibias vref bias_en arm run code0 code1 code2 code3 code4 code5 vramp_a ramp_done_a pbias_a vdda 0 sacra_ramp
xreg_a vramp_a vpuf_a en clamp preload_en pbias_a vdda 0 sacra_regulator_wired
xarr_a a_bl0 a_bl1 a_bl2 a_bl3 a_bl4 a_bl5 a_bl6 a_bl7 a_bl8 a_bl9 a_bl10 a_bl11 a_bl12 a_bl13 a_bl14 a_bl15
+ a_blb0 a_blb1 a_blb2 a_blb3 a_blb4 a_blb5 a_blb6 a_blb7 a_blb8 a_blb9 a_blb10 a_blb11 a_blb12 a_blb13 a_blb14 a_blb15
+ high high high high high high high high high high high high high high high high
+ high high vpuf_a vdda 0 sacra_array

* CHIP B
* Its own bias current, as each chip has; the reference node is shared.
ibias_b ibias_b 0 dc 1u
xramp_b ibias_b vref bias_en arm run code0 code1 code2 code3 code4 code5 vramp_b ramp_done_b pbias_b vdda 0 sacra_ramp
xreg_b vramp_b vpuf_b en clamp preload_en pbias_b vdda 0 sacra_regulator_wired
xarr_b b_bl0 b_bl1 b_bl2 b_bl3 b_bl4 b_bl5 b_bl6 b_bl7 b_bl8 b_bl9 b_bl10 b_bl11 b_bl12 b_bl13 b_bl14 b_bl15
+ b_blb0 b_blb1 b_blb2 b_blb3 b_blb4 b_blb5 b_blb6 b_blb7 b_blb8 b_blb9 b_blb10 b_blb11 b_blb12 b_blb13 b_blb14 b_blb15
+ high high high high high high high high high high high high high high high high
+ high high vpuf_b vdda 0 sacra_array

.save v(vpuf_a) v(vpuf_b)
* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
tran 20n $&t_stop
meas tran vpuf_a_v find v(vpuf_a) at=$&t_probe
meas tran vpuf_b_v find v(vpuf_b) at=$&t_probe
print vpuf_a_v vpuf_b_v
set wr_singlescale
set wr_vecnames
wrdata cells.txt all
.endc
.end
