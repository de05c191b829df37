* SACRA strobe order: gate-level controller driving the memory path through the port in HOLD
.include ../spice/sacra_array.sp
.include ../spice/sacra_column.sp
.include ctrl_gates.inc
.include clock_analog.inc

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}

* The domain comes from a source. It rises in SETTLE with the wordlines low and the
* bitlines held, as the regulator would bring it up.
vpuf_source vpuf_source 0 pwl(0 0 14.2u 0 16.2u 1.5)
rpuf vpuf_source vpuf 5

* RESET, START, HOLD AND RAMP
* The erase after reset ends at 3.15 us in the RTL. Start comes four edges later, so a
* controller that leaves CLAMP late still sees it in OFF.
vreset reset_source 0 pwl(0 0 125n 0 126n {vdd})
rreset reset_source rst_n 1k
vstart start_source 0 pwl(0 0 3.376u 0 3.377u {vdd} 3.44u {vdd} 3.441u 0)
rstart start_source start 1k
rhold vccd hold 1k
rramp_done vccd ramp_done 1k

* Forced 10 us ramp (ramp_mode 01), temperature code and thresholds at zero.
rramp_mode0 vccd ramp_mode0 1k
rramp_mode1 ramp_mode1 0 1k
rtemp_code0 temp_code0 0 1k
rtemp_code1 temp_code1 0 1k
rtemp_code2 temp_code2 0 1k
rtemp_code3 temp_code3 0 1k
rtemp_code4 temp_code4 0 1k
rtemp_code5 temp_code5 0 1k
rtemp_code6 temp_code6 0 1k
rtemp_code7 temp_code7 0 1k
rt_cold0 t_cold0 0 1k
rt_cold1 t_cold1 0 1k
rt_cold2 t_cold2 0 1k
rt_cold3 t_cold3 0 1k
rt_cold4 t_cold4 0 1k
rt_cold5 t_cold5 0 1k
rt_cold6 t_cold6 0 1k
rt_cold7 t_cold7 0 1k
rt_hot0 t_hot0 0 1k
rt_hot1 t_hot1 0 1k
rt_hot2 t_hot2 0 1k
rt_hot3 t_hot3 0 1k
rt_hot4 t_hot4 0 1k
rt_hot5 t_hot5 0 1k
rt_hot6 t_hot6 0 1k
rt_hot7 t_hot7 0 1k

* MEMORY PORT
* HOLD begins at the edge at 21.70 us, so the port is sampled from 21.75 us on, one
* access an edge. Inputs move 25 ns ahead of the edge that samples them. Accesses 0-7
* write the checkerboard to words 0-3 and 60-63 (rows 0 and 15), 8-15 read them back,
* 16-23 write the inverse and 24-31 read it. Every read is followed by an access to
* another column, with the opposite bit in the same row.
vmem_en mem_en_source 0 pwl(0 0 21.724u 0 21.725u {vdd} 23.324u {vdd} 23.325u 0)
rmem_en mem_en_source mem_en 1k
vmem_we mem_we_source 0 pwl(0 0
+ 21.724u 0 21.725u {vdd} 22.124u {vdd} 22.125u 0
+ 22.524u 0 22.525u {vdd} 22.924u {vdd} 22.925u 0)
rmem_we mem_we_source mem_we 1k

* address sequence 0 1 2 3 60 61 62 63, four times
vmem_addr0 mem_addr0_source 0 pulse(0 {vdd} 21.775u 1n 1n 49n 100n)
rmem_addr0 mem_addr0_source mem_addr0 1k
vmem_addr1 mem_addr1_source 0 pulse(0 {vdd} 21.825u 1n 1n 99n 200n)
rmem_addr1 mem_addr1_source mem_addr1 1k
vmem_addr_row mem_addr_row_source 0 pulse(0 {vdd} 21.925u 1n 1n 199n 400n)
rmem_addr2 mem_addr_row_source mem_addr2 1k
rmem_addr3 mem_addr_row_source mem_addr3 1k
rmem_addr4 mem_addr_row_source mem_addr4 1k
rmem_addr5 mem_addr_row_source mem_addr5 1k

* checkerboard word: every bit is row + column group, odd; inverse from 22.525 us
vmem_wdata mem_wdata_source 0 pwl(0 0
+ 21.774u 0 21.775u {vdd} 21.824u {vdd} 21.825u 0 21.874u 0 21.875u {vdd}
+ 21.974u {vdd} 21.975u 0 22.024u 0 22.025u {vdd} 22.074u {vdd} 22.075u 0
+ 22.524u 0 22.525u {vdd} 22.574u {vdd} 22.575u 0 22.624u 0 22.625u {vdd}
+ 22.674u {vdd} 22.675u 0 22.774u 0 22.775u {vdd} 22.824u {vdd} 22.825u 0
+ 22.874u 0 22.875u {vdd})
rmem_wdata0 mem_wdata_source mem_wdata0 1k
rmem_wdata1 mem_wdata_source mem_wdata1 1k
rmem_wdata2 mem_wdata_source mem_wdata2 1k
rmem_wdata3 mem_wdata_source mem_wdata3 1k

* CONTROLLER
xctrl clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4 temp_code5 temp_code6
+ temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7 t_hot0 t_hot1 t_hot2
+ t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we mem_addr0 mem_addr1
+ mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2 mem_wdata3 ramp_done
+ sa_out0 sa_out1 sa_out2 sa_out3 bias_en amp_en clamp preload_en ramp_arm ramp_run code0 code1
+ code2 code3 code4 code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6
+ ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15
+ ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1
+ ctl_wdata2 ctl_wdata3 dout0 dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 vccd 0
+ sacra_ctrl_view

* CONTROL BUFFERS
xbuf_wl_n0 ctl_wl_n0 0 0 vccd vccd wl_n0 sky130_fd_sc_hd__buf_2
xbuf_wl_n1 ctl_wl_n1 0 0 vccd vccd wl_n1 sky130_fd_sc_hd__buf_2
xbuf_wl_n2 ctl_wl_n2 0 0 vccd vccd wl_n2 sky130_fd_sc_hd__buf_2
xbuf_wl_n3 ctl_wl_n3 0 0 vccd vccd wl_n3 sky130_fd_sc_hd__buf_2
xbuf_wl_n4 ctl_wl_n4 0 0 vccd vccd wl_n4 sky130_fd_sc_hd__buf_2
xbuf_wl_n5 ctl_wl_n5 0 0 vccd vccd wl_n5 sky130_fd_sc_hd__buf_2
xbuf_wl_n6 ctl_wl_n6 0 0 vccd vccd wl_n6 sky130_fd_sc_hd__buf_2
xbuf_wl_n7 ctl_wl_n7 0 0 vccd vccd wl_n7 sky130_fd_sc_hd__buf_2
xbuf_wl_n8 ctl_wl_n8 0 0 vccd vccd wl_n8 sky130_fd_sc_hd__buf_2
xbuf_wl_n9 ctl_wl_n9 0 0 vccd vccd wl_n9 sky130_fd_sc_hd__buf_2
xbuf_wl_n10 ctl_wl_n10 0 0 vccd vccd wl_n10 sky130_fd_sc_hd__buf_2
xbuf_wl_n11 ctl_wl_n11 0 0 vccd vccd wl_n11 sky130_fd_sc_hd__buf_2
xbuf_wl_n12 ctl_wl_n12 0 0 vccd vccd wl_n12 sky130_fd_sc_hd__buf_2
xbuf_wl_n13 ctl_wl_n13 0 0 vccd vccd wl_n13 sky130_fd_sc_hd__buf_2
xbuf_wl_n14 ctl_wl_n14 0 0 vccd vccd wl_n14 sky130_fd_sc_hd__buf_2
xbuf_wl_n15 ctl_wl_n15 0 0 vccd vccd wl_n15 sky130_fd_sc_hd__buf_2
xbuf_col0 ctl_col0 0 0 vccd vccd col0 sky130_fd_sc_hd__buf_2
xbuf_col1 ctl_col1 0 0 vccd vccd col1 sky130_fd_sc_hd__buf_2
xbuf_col2 ctl_col2 0 0 vccd vccd col2 sky130_fd_sc_hd__buf_2
xbuf_col3 ctl_col3 0 0 vccd vccd col3 sky130_fd_sc_hd__buf_2
xbuf_pre_n ctl_pre_n 0 0 vccd vccd pre_n sky130_fd_sc_hd__buf_2
xbuf_sae ctl_sae 0 0 vccd vccd sae sky130_fd_sc_hd__buf_2
xbuf_bl_hold ctl_bl_hold 0 0 vccd vccd bl_hold sky130_fd_sc_hd__buf_2
xbuf_we ctl_we 0 0 vccd vccd we sky130_fd_sc_hd__buf_2
xbuf_wdata0 ctl_wdata0 0 0 vccd vccd wdata0 sky130_fd_sc_hd__buf_2
xbuf_wdata1 ctl_wdata1 0 0 vccd vccd wdata1 sky130_fd_sc_hd__buf_2
xbuf_wdata2 ctl_wdata2 0 0 vccd vccd wdata2 sky130_fd_sc_hd__buf_2
xbuf_wdata3 ctl_wdata3 0 0 vccd vccd wdata3 sky130_fd_sc_hd__buf_2

* ARRAY AND COLUMN PERIPHERY
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15
+ pre_gate_n bl_hold vpuf vdda 0 sacra_array
xcol bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ col0 col1 col2 col3 sae pre_n we wdata0 wdata1 wdata2 wdata3 sa_out0 sa_out1 sa_out2 sa_out3
+ pre_gate_n vdda 0 sacra_column

.save v(vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout_valid) v(sae) v(pre_gate_n)
+ v(xcol.sel0) v(xcol.sel1) v(xcol.sel2) v(xcol.sel3)
+ v(xcol.dbl0) v(xcol.dblb0) v(xcol.dbl1) v(xcol.dblb1) v(xcol.dbl2) v(xcol.dblb2) v(xcol.dbl3) v(xcol.dblb3)
+ v(xcol.xsa0.la) v(xcol.xsa0.lb) v(xcol.xsa1.la) v(xcol.xsa1.lb)
+ v(xcol.xsa2.la) v(xcol.xsa2.lb) v(xcol.xsa3.la) v(xcol.xsa3.lb)
.tran 1n 23.5u 0 5n

* One thread a run: ngspice evaluates the kit's BSIM4 devices on two threads unless told, and CI runs
* eight decks at a time on eight cores (simulation-cost note).
.control
set num_threads=1
run

* CHECKS PER READ
* Read j is access 8 + j (pass one) or 16 + j (pass two), issued at the edge
* 21.75 us + 50 ns per access. Its word is valid from 75 to 125 ns later.
compose expect values 0 1 0 1 1 0 1 0 1 0 1 0 0 1 0 1
compose next_column values 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 9
meas tran supply find v(vdda) at=1u
let half = supply / 2
let split0 = v(xcol.dbl0) - v(xcol.dblb0)
let split1 = v(xcol.dbl1) - v(xcol.dblb1)
let split2 = v(xcol.dbl2) - v(xcol.dblb2)
let split3 = v(xcol.dbl3) - v(xcol.dblb3)
let latch0 = (v(xcol.xsa0.la) + v(xcol.xsa0.lb) - abs(v(xcol.xsa0.la) - v(xcol.xsa0.lb))) / 2
let latch1 = (v(xcol.xsa1.la) + v(xcol.xsa1.lb) - abs(v(xcol.xsa1.la) - v(xcol.xsa1.lb))) / 2
let latch2 = (v(xcol.xsa2.la) + v(xcol.xsa2.lb) - abs(v(xcol.xsa2.la) - v(xcol.xsa2.lb))) / 2
let latch3 = (v(xcol.xsa3.la) + v(xcol.xsa3.lb) - abs(v(xcol.xsa3.la) - v(xcol.xsa3.lb))) / 2

let errors = 0
let split_least = 10
let precharge_least = 1
let select_least = 1
let j = 0
while j lt 16
  if j lt 8
    let access = 8 + j
  else
    let access = 16 + j
  end
  let issue = 21.75e-6 + access * 50e-9
  let strobe = issue + 110e-9
  let before = issue + 45e-9
  let bit = expect[j]
  let sign = 2 * bit - 1

  meas tran valid find v(dout_valid) at=$&strobe
  meas tran word0 find v(dout0) at=$&strobe
  meas tran word1 find v(dout1) at=$&strobe
  meas tran word2 find v(dout2) at=$&strobe
  meas tran word3 find v(dout3) at=$&strobe
  if valid lt half
    let errors = errors + 4
  end
  let errors = errors + abs((word0 gt half) - bit) + abs((word1 gt half) - bit)
  let errors = errors + abs((word2 gt half) - bit) + abs((word3 gt half) - bit)

  meas tran sense when v(sae)=$&half rise=1 td=$&before
  meas tran precharge when v(pre_gate_n)=$&half fall=1 td=$&before
  meas tran at0 find split0 when v(sae)=$&half rise=1 td=$&before
  meas tran at1 find split1 when v(sae)=$&half rise=1 td=$&before
  meas tran at2 find split2 when v(sae)=$&half rise=1 td=$&before
  meas tran at3 find split3 when v(sae)=$&half rise=1 td=$&before
  compose splits values $&at0 $&at1 $&at2 $&at3
  let least = vecmin(sign * splits)
  if least lt split_least
    let split_least = least
  end
  meas tran decide0 when latch0=$&half fall=1 td=$&before
  meas tran decide1 when latch1=$&half fall=1 td=$&before
  meas tran decide2 when latch2=$&half fall=1 td=$&before
  meas tran decide3 when latch3=$&half fall=1 td=$&before
  compose decisions values $&decide0 $&decide1 $&decide2 $&decide3
  let lead = precharge - vecmax(decisions)
  if lead lt precharge_least
    let precharge_least = lead
  end

  * next column switched on only after the sense amplifiers fired
  let column = next_column[j]
  if column eq 0
    meas tran switch when v(xcol.sel0)=$&half rise=1 td=$&before
  end
  if column eq 1
    meas tran switch when v(xcol.sel1)=$&half rise=1 td=$&before
  end
  if column eq 2
    meas tran switch when v(xcol.sel2)=$&half rise=1 td=$&before
  end
  if column eq 3
    meas tran switch when v(xcol.sel3)=$&half rise=1 td=$&before
  end
  if column lt 4
    if switch - sense lt select_least
      let select_least = switch - sense
    end
  end
  let j = j + 1
end

let split_mv = split_least * 1000
let precharge_after_decision_ns = precharge_least * 1e9
let select_after_sense_ns = select_least * 1e9
print errors split_mv precharge_after_decision_ns select_after_sense_ns
.endc
.end
