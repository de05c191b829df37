error amplifier gain over input common mode

.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc

* SUPPLY AND REFERENCES
vdd vdda 0 {vdd}
ibias ibias 0 dc 1u
vref_source vref_source 0 0.6
rref vref_source vref 1k

* CONTROLS
vhigh high_source 0 {vdd}
rhigh high_source high_in 100
xbuf_high high_in 0 0 vdda vdda high sky130_fd_sc_hd__buf_2

* BIAS SOURCE
xramp ibias vref high high 0 0 0 0 0 0 0 vramp_unused ramp_done pbias vdda 0 sacra_ramp

* REGULATOR, OPEN LOOP
* vpuf is held by a source, so the amplifier runs open loop with the pass gate as its load.
* Its non-inverting input is vfb, which the divider takes as 0.4 of vpuf.
xreg vramp vpuf high 0 0 pbias vdda 0 sacra_regulator_wired
vpuf vpuf 0 dc 0 ac 2.5

* INPUTS
* At each common-mode step on vramp, vpuf is searched in three passes, each ten times finer,
* for the balance where the output sits at 0.6 V, inside the range that the pass gate takes
* over the corners. The gain is taken there, from vfb to the output.
vcommon vramp 0 0

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
let gain_min_db = 1000
let gain_db = 0
foreach level 0 0.15 0.3 0.45 0.6 0.65
  alter vcommon dc = $level
  let centre = $level * 2.5
  let span = 0.05
  foreach pass 1 2 3
    let low = centre - span
    let high = centre + span
    let step = span / 10
    dc vpuf $&low $&high $&step
    meas dc balance when v(xreg.amp_out)=0.6 cross=1
    let centre = balance
    let span = span / 10
  end
  alter vpuf dc = $&centre
  ac lin 1 10 10
  let gain_here = db(v(xreg.amp_out))
  if gain_here < gain_min_db
    let gain_min_db = gain_here
  end
  if $level = 0.6
    let gain_db = gain_here
  end
end
print gain_db gain_min_db
.endc
.end
