* TWO CONTROLLERS
* Both run in one Icarus process, which is all that ngspice can hold. They share the
* clock and the pins, and each drives its own core.
xlogic clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4 temp_code5 temp_code6
+ temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7 t_hot0 t_hot1 t_hot2
+ t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we mem_addr0 mem_addr1
+ mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2 mem_wdata3 ramp_done
+ sa_out0 sa_out1 sa_out2 sa_out3 rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4
+ temp_code5 temp_code6 temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7
+ t_hot0 t_hot1 t_hot2 t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we
+ mem_addr0 mem_addr1 mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2
+ mem_wdata3 b_ramp_done b_sa_out0 b_sa_out1 b_sa_out2 b_sa_out3 ctl_bias_en ctl_amp_en ctl_clamp
+ ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4
+ ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7
+ ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0
+ ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2
+ ctl_wdata3 dout0 dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 b_ctl_bias_en b_ctl_amp_en
+ b_ctl_clamp b_ctl_preload_en b_ctl_ramp_arm b_ctl_ramp_run b_ctl_code0 b_ctl_code1 b_ctl_code2
+ b_ctl_code3 b_ctl_code4 b_ctl_code5 b_ctl_wl_n0 b_ctl_wl_n1 b_ctl_wl_n2 b_ctl_wl_n3 b_ctl_wl_n4
+ b_ctl_wl_n5 b_ctl_wl_n6 b_ctl_wl_n7 b_ctl_wl_n8 b_ctl_wl_n9 b_ctl_wl_n10 b_ctl_wl_n11 b_ctl_wl_n12
+ b_ctl_wl_n13 b_ctl_wl_n14 b_ctl_wl_n15 b_ctl_col0 b_ctl_col1 b_ctl_col2 b_ctl_col3 b_ctl_pre_n
+ b_ctl_sae b_ctl_bl_hold b_ctl_we b_ctl_wdata0 b_ctl_wdata1 b_ctl_wdata2 b_ctl_wdata3 b_dout0
+ b_dout1 b_dout2 b_dout3 b_dout_valid b_busy b_ramp_sel0 b_ramp_sel1 vccd 0
+ sacra_ctrl_pair_view

* MACRO A
xcore ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0 ctl_code1
+ ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4
+ ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13
+ ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we
+ ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 ramp_done sa_out0 sa_out1 sa_out2 sa_out3 ibias vref
+ vpuf vdda vccd 0
+ sacra_core

* MACRO B
ibias_b ibias_b 0 dc 1u
xcore_b b_ctl_bias_en b_ctl_amp_en b_ctl_clamp b_ctl_preload_en b_ctl_ramp_arm b_ctl_ramp_run
+ b_ctl_code0 b_ctl_code1 b_ctl_code2 b_ctl_code3 b_ctl_code4 b_ctl_code5 b_ctl_wl_n0 b_ctl_wl_n1
+ b_ctl_wl_n2 b_ctl_wl_n3 b_ctl_wl_n4 b_ctl_wl_n5 b_ctl_wl_n6 b_ctl_wl_n7 b_ctl_wl_n8 b_ctl_wl_n9
+ b_ctl_wl_n10 b_ctl_wl_n11 b_ctl_wl_n12 b_ctl_wl_n13 b_ctl_wl_n14 b_ctl_wl_n15 b_ctl_col0
+ b_ctl_col1 b_ctl_col2 b_ctl_col3 b_ctl_pre_n b_ctl_sae b_ctl_bl_hold b_ctl_we b_ctl_wdata0
+ b_ctl_wdata1 b_ctl_wdata2 b_ctl_wdata3 b_ramp_done b_sa_out0 b_sa_out1 b_sa_out2 b_sa_out3 ibias_b
+ vref vpuf_b vdda vccd 0
+ sacra_core
