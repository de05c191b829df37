error amplifier gain over input common mode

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

* AMPLIFIER WITH THE PASS GATE AS LOAD
* The output stage sees vpuf at 1.50 V from a source, so the amplifier runs open loop with its real load.
xamp inp inn out high pbias vdda 0 sacra_error_amp
xout out vpuf vfb high 0 0 pbias vdda 0 sacra_output_stage
cgate_wire out 0 60f
vpuf vpuf 0 1.5

* INPUTS
* At each common-mode step the differential input is searched in three passes, each ten
* times finer, for the balance where the output sits at 0.6 V, inside the range that the
* pass gate takes over the corners. The gain is taken there.
vcommon inn 0 0
vdiff inp inn dc 0 ac 1

.control
let gain_min_db = 1000
let gain_db = 0
foreach level 0 0.15 0.3 0.45 0.6 0.65
  alter vcommon dc = $level
  let centre = 0
  let span = 0.02
  foreach pass 1 2 3
    let low = centre - span
    let high = centre + span
    let step = span / 20
    dc vdiff $&low $&high $&step
    meas dc balance when v(out)=0.6 cross=1
    let centre = balance
    let span = span / 10
  end
  alter vdiff dc = $&centre
  ac lin 1 10 10
  let gain_here = db(v(out))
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
