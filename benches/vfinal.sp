final domain voltage, settled state

.param code=45
.func bit(x, k) {floor(x / pow(2, k)) - 2 * floor(x / pow(2, k + 1))}
.include ../spice/sacra_regulator.sp
.include ../spice/sacra_regulator_wires.inc
.include ../spice/sacra_array.sp

* SUPPLY AND REFERENCES
vdd vdda 0 {vdd}
ibias ibias 0 dc 1u
vref_source vref_source 0 0.6
rref vref_source vref 1k

* CONTROLS
* The state that follows SETTLE: bias, amplifier and ramp run on, arm and clamp off, pre-load released.
vhigh high_source 0 {vdd}
vlow low_source 0 0
vcode0 code0_source 0 {vdd * bit(code, 0)}
vcode1 code1_source 0 {vdd * bit(code, 1)}
vcode2 code2_source 0 {vdd * bit(code, 2)}
vcode3 code3_source 0 {vdd * bit(code, 3)}
vcode4 code4_source 0 {vdd * bit(code, 4)}
vcode5 code5_source 0 {vdd * bit(code, 5)}
rhigh high_source high_in 100
rlow low_source low_in 100
rcode0 code0_source code0_in 100
rcode1 code1_source code1_in 100
rcode2 code2_source code2_in 100
rcode3 code3_source code3_in 100
rcode4 code4_source code4_in 100
rcode5 code5_source code5_in 100
xbuf_high high_in 0 0 vdda vdda high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdda vdda low sky130_fd_sc_hd__buf_2
xbuf_code0 code0_in 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_in 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_in 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_in 0 0 vdda vdda code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_in 0 0 vdda vdda code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_in 0 0 vdda vdda code5 sky130_fd_sc_hd__buf_2

* RAMP, REGULATOR AND ARRAY
xramp ibias vref high low high code0 code1 code2 code3 code4 code5 vramp ramp_done pbias vdda 0 sacra_ramp
xreg vramp vpuf high low low pbias vdda 0 sacra_regulator_wired
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ high high high high high high high high high high high high high high high high
+ high high vpuf vdda 0 sacra_array

* SETTLED STATE
* The operating point is held in the state after a ramp, with every cell resolved and the done latch set,
* and released when the run starts. A nodeset alone lets a failed operating point fall back to source
* stepping, which leaves cells metastable with crowbar current on vpuf.
.include cell_pulls.inc
.include cell_ic.inc
.ic v(xramp.done_q)={vdd} v(xramp.done_q_b)=0
* The loop's nodes are guessed too: without them Newton fell back to gmin stepping, about 300
* iterations and two thirds of a run, for the same operating point.
.nodeset v(vpuf)=1.5 v(vramp)=0.6 v(xreg.gate)=0.79 v(xreg.amp_out)=0.79 v(pbias)=0.87 v(xreg.xregulator.vfb)=0.6

.save v(vpuf) v(ramp_done) v(xreg.gate)
* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
tran 10n 3u
meas tran vpuf_v avg v(vpuf) from=1u to=3u
meas tran vpuf_pp pp v(vpuf) from=1u to=3u
meas tran gate_v avg v(xreg.gate) from=1u to=3u
let ripple_mv = vpuf_pp*1e3

* DONE EDGES
* The latch must start set and stay set; a start in the cleared state counts as one edge.
let high = v(ramp_done) gt 0.9
let last = length(high)-1
let steps = abs(high[1,last]-high[0,last-1])
let done_edges = floor(mean(steps)*last+0.5)+1-high[0]
print vpuf_v gate_v ripple_mv done_edges
.endc
.end
