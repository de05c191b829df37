* CLOCK
* The macro run's logic clock rises 25 ns into each period, at 125 ns among others, where rst_n
* is released (macro_pins.inc); the co-simulated controller sees that edge before the release
* and leaves reset on the edge at 175 ns. Here the edges rise 5 ns sooner, 20 ns into each
* period, so the edge at 120 ns falls clear before the release and the kit cells also leave
* reset on the next one, 5 ns before the macro run's. With edges 24.5 ns into each period the
* kit-cell flops saw the release before their edge at 125 ns and ran one clock ahead (CI run of
* 63f3af2: busy fell at 3.226 us against 3.288 us, ramp 61 ns early; simulated-logic note).
vclock clock_source 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rclock clock_source clk 50

* The bias pin has no macro behind it here, so a resistor keeps it from floating.
rbias_pin vdda ibias 600k

* CONTROLLER
xctrl clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4 temp_code5 temp_code6
+ temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7 t_hot0 t_hot1 t_hot2
+ t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we mem_addr0 mem_addr1
+ mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2 mem_wdata3 ramp_done
+ sa_out0 sa_out1 sa_out2 sa_out3 ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm
+ ctl_ramp_run ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1
+ ctl_wl_n2 ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10
+ ctl_wl_n11 ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3
+ ctl_pre_n ctl_sae ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 dout0 dout1 dout2
+ dout3 dout_valid busy ramp_sel0 ramp_sel1 vccd 0
+ sacra_ctrl_view

* MACRO SIDE
* The control buffers load the outputs as in the macro, from a supply of their own, since
* the macro run counts them.
xbuffers ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0
+ ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3
+ ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12
+ ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold
+ ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 bias_en amp_en clamp preload_en ramp_arm
+ ramp_run code0 code1 code2 code3 code4 code5 wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8
+ wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold we wdata0
+ wdata1 wdata2 wdata3 vload 0 sacra_buffers
vload vload 0 {vdd}
rsa_out0 sa_out0 0 1k
rsa_out1 sa_out1 0 1k
rsa_out2 sa_out2 0 1k
rsa_out3 sa_out3 0 1k

