regulator loop gain by double injection

.param vpuf=1.5 iload=0 preload=1 cell_high={vpuf}
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp

* The bias and the array load come from the leaf schematics here. A configuration that
* lists them as cells simulates its own views in their place.
.include ../build/xschem/sacra_ramp.spice
.include ../build/xschem/sacra_bitcell.spice
.include ../build/xschem/sacra_precharge.spice
.include ../build/xschem/sacra_wl_driver.spice

* SUPPLY AND REFERENCES
vdd vdda 0 {vdd}
ibias ibias 0 dc 1u
vref_source vref_source 0 0.6
rref vref_source vref 1k

* CONTROLS
vhigh high_source 0 {vdd}
vpreload preload_source 0 {preload*vdd}
rhigh high_source high_in 100
rpreload preload_source preload_in 100
xbuf_high high_in 0 0 vdda vdda high sky130_fd_sc_hd__buf_2
xbuf_preload preload_in 0 0 vdda vdda preload_en sky130_fd_sc_hd__buf_2

* BIAS SOURCE
* The ramp generator only supplies pbias here, armed and with no code selected.
xramp ibias vref high high 0 0 0 0 0 0 0 vramp_unused ramp_done pbias vdda 0 sacra_ramp

* REGULATOR AND LOAD
vramp_source vramp_source 0 {0.4*vpuf}
rramp vramp_source vramp 10k
cramp vramp 0 19.5p
xreg vramp vpuf high 0 preload_en pbias vdda 0 sacra_regulator_wired
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ high high high high high high high high high high high high high high high high
+ high high vpuf vdda 0 sacra_array
* Read current of the array; it fades out below 0.1 V so the operating point has no solution with vpuf below ground.
bload vpuf 0 i={iload}*min(1, max(v(vpuf), 0)/0.1)

* CELL STATES
.include cell_pulls.inc
.include cell_nodesets.inc
* The pass gate's hint keeps Newton off the solution with the gate at 0 V and every cell
* metastable, which it found at ff_hot once the second stage was widened.
.nodeset v(vpuf)={vpuf} v(xreg.xregulator.vfb)={0.4*vpuf} v(xreg.gate)=0.8

* INJECTION
iinject 0 xreg.gate dc 0 ac 0

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
* Plots are named in order: the pre-load run makes op1, ac1 and ac2, the run without it op2, ac3 and ac4.

* PRE-LOAD ON
  op
  let gate_1 = v(xreg.gate)
  alter @v.xreg.vloop[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 100 100meg
  let voltage_ratio = -v(xreg.amp_out)/v(xreg.gate)
  alter @v.xreg.vloop[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 100 100meg
  let current_ratio = -i(v.xreg.vloop)/(i(v.xreg.vloop)+1)
  let loop = (ac1.voltage_ratio*current_ratio-1)/(ac1.voltage_ratio+current_ratio+2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=crossover
  let margin_1 = 180+phase_cross
  let crossover_1 = crossover/1e6
  let sign_1 = 2*(real(loop[0]) gt 0)-1

* PRE-LOAD OFF
* The pre-load's source is altered, not its parameter: a reset of this deck crashed ngspice
* once the leaf cells called lean device copies.
  alter @vpreload[dc] = 0
  op
  let gate_0 = v(xreg.gate)
  alter @v.xreg.vloop[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 100 100meg
  let voltage_ratio = -v(xreg.amp_out)/v(xreg.gate)
  alter @v.xreg.vloop[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 100 100meg
  let current_ratio = -i(v.xreg.vloop)/(i(v.xreg.vloop)+1)
  let loop = (ac3.voltage_ratio*current_ratio-1)/(ac3.voltage_ratio+current_ratio+2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=crossover
  let margin_0 = 180+phase_cross
  let crossover_0 = crossover/1e6
  let sign_0 = 2*(real(loop[0]) gt 0)-1

* FIGURES
let phase_margin_preload_deg = ac2.margin_1
let phase_margin_off_deg = margin_0
let phase_margin_deg = min(phase_margin_preload_deg, phase_margin_off_deg)
let crossover_preload_mhz = ac2.crossover_1
let crossover_off_mhz = crossover_0
let loop_sign = min(ac2.sign_1, sign_0)
let gate_v = min(op1.gate_1, op2.gate_0)
print phase_margin_deg phase_margin_preload_deg phase_margin_off_deg crossover_preload_mhz crossover_off_mhz loop_sign gate_v
.endc
.end
