.subckt sacra_macro clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4
+ temp_code5 temp_code6 temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7
+ t_hot0 t_hot1 t_hot2 t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we
+ mem_addr0 mem_addr1 mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2
+ mem_wdata3 dout0 dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 ibias vref vpuf vdda vccd
+ vss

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
+ dout3 dout_valid busy ramp_sel0 ramp_sel1 vccd vss
+ sacra_ctrl_view

* BUFFERS AND ANALOG
xcore ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0 ctl_code1
+ ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4
+ ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13
+ ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we
+ ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 ramp_done sa_out0 sa_out1 sa_out2 sa_out3 ibias vref
+ vpuf vdda vccd vss
+ sacra_core
.ends sacra_macro

.subckt sacra_core ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run
+ ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2
+ ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11
+ ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae
+ ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 ramp_done sa_out0 sa_out1 sa_out2
+ sa_out3 ibias vref vpuf vdda vccd vss

* CONTROL BUFFERS
xbuffers ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0
+ ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3
+ ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12
+ ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold
+ ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 bias_en amp_en clamp preload_en ramp_arm
+ ramp_run code0 code1 code2 code3 code4 code5 wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8
+ wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold we wdata0
+ wdata1 wdata2 wdata3 vccd vss sacra_buffers

* ANALOG
xanalog ibias vref bias_en amp_en clamp preload_en ramp_arm ramp_run code0 code1 code2 code3 code4
+ code5 ramp_done wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12
+ wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold we wdata0 wdata1 wdata2 wdata3 sa_out0
+ sa_out1 sa_out2 sa_out3 vpuf vdda vss
+ sacra_analog
.ends sacra_core

.subckt sacra_buffers ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run
+ ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2
+ ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11
+ ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae
+ ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 bias_en amp_en clamp preload_en
+ ramp_arm ramp_run code0 code1 code2 code3 code4 code5 wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6
+ wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold
+ we wdata0 wdata1 wdata2 wdata3 vccd vss
xbuf_bias_en ctl_bias_en vss vss vccd vccd bias_en sky130_fd_sc_hd__buf_2
xbuf_amp_en ctl_amp_en vss vss vccd vccd amp_en sky130_fd_sc_hd__buf_2
xbuf_clamp ctl_clamp vss vss vccd vccd clamp sky130_fd_sc_hd__buf_2
xbuf_preload_en ctl_preload_en vss vss vccd vccd preload_en sky130_fd_sc_hd__buf_2
xbuf_ramp_arm ctl_ramp_arm vss vss vccd vccd ramp_arm sky130_fd_sc_hd__buf_2
xbuf_ramp_run ctl_ramp_run vss vss vccd vccd ramp_run sky130_fd_sc_hd__buf_2
xbuf_code0 ctl_code0 vss vss vccd vccd code0 sky130_fd_sc_hd__buf_2
xbuf_code1 ctl_code1 vss vss vccd vccd code1 sky130_fd_sc_hd__buf_2
xbuf_code2 ctl_code2 vss vss vccd vccd code2 sky130_fd_sc_hd__buf_2
xbuf_code3 ctl_code3 vss vss vccd vccd code3 sky130_fd_sc_hd__buf_2
xbuf_code4 ctl_code4 vss vss vccd vccd code4 sky130_fd_sc_hd__buf_2
xbuf_code5 ctl_code5 vss vss vccd vccd code5 sky130_fd_sc_hd__buf_2
xbuf_wl_n0 ctl_wl_n0 vss vss vccd vccd wl_n0 sky130_fd_sc_hd__buf_2
xbuf_wl_n1 ctl_wl_n1 vss vss vccd vccd wl_n1 sky130_fd_sc_hd__buf_2
xbuf_wl_n2 ctl_wl_n2 vss vss vccd vccd wl_n2 sky130_fd_sc_hd__buf_2
xbuf_wl_n3 ctl_wl_n3 vss vss vccd vccd wl_n3 sky130_fd_sc_hd__buf_2
xbuf_wl_n4 ctl_wl_n4 vss vss vccd vccd wl_n4 sky130_fd_sc_hd__buf_2
xbuf_wl_n5 ctl_wl_n5 vss vss vccd vccd wl_n5 sky130_fd_sc_hd__buf_2
xbuf_wl_n6 ctl_wl_n6 vss vss vccd vccd wl_n6 sky130_fd_sc_hd__buf_2
xbuf_wl_n7 ctl_wl_n7 vss vss vccd vccd wl_n7 sky130_fd_sc_hd__buf_2
xbuf_wl_n8 ctl_wl_n8 vss vss vccd vccd wl_n8 sky130_fd_sc_hd__buf_2
xbuf_wl_n9 ctl_wl_n9 vss vss vccd vccd wl_n9 sky130_fd_sc_hd__buf_2
xbuf_wl_n10 ctl_wl_n10 vss vss vccd vccd wl_n10 sky130_fd_sc_hd__buf_2
xbuf_wl_n11 ctl_wl_n11 vss vss vccd vccd wl_n11 sky130_fd_sc_hd__buf_2
xbuf_wl_n12 ctl_wl_n12 vss vss vccd vccd wl_n12 sky130_fd_sc_hd__buf_2
xbuf_wl_n13 ctl_wl_n13 vss vss vccd vccd wl_n13 sky130_fd_sc_hd__buf_2
xbuf_wl_n14 ctl_wl_n14 vss vss vccd vccd wl_n14 sky130_fd_sc_hd__buf_2
xbuf_wl_n15 ctl_wl_n15 vss vss vccd vccd wl_n15 sky130_fd_sc_hd__buf_2
xbuf_col0 ctl_col0 vss vss vccd vccd col0 sky130_fd_sc_hd__buf_2
xbuf_col1 ctl_col1 vss vss vccd vccd col1 sky130_fd_sc_hd__buf_2
xbuf_col2 ctl_col2 vss vss vccd vccd col2 sky130_fd_sc_hd__buf_2
xbuf_col3 ctl_col3 vss vss vccd vccd col3 sky130_fd_sc_hd__buf_2
xbuf_pre_n ctl_pre_n vss vss vccd vccd pre_n sky130_fd_sc_hd__buf_2
xbuf_sae ctl_sae vss vss vccd vccd sae sky130_fd_sc_hd__buf_2
xbuf_bl_hold ctl_bl_hold vss vss vccd vccd bl_hold sky130_fd_sc_hd__buf_2
xbuf_we ctl_we vss vss vccd vccd we sky130_fd_sc_hd__buf_2
xbuf_wdata0 ctl_wdata0 vss vss vccd vccd wdata0 sky130_fd_sc_hd__buf_2
xbuf_wdata1 ctl_wdata1 vss vss vccd vccd wdata1 sky130_fd_sc_hd__buf_2
xbuf_wdata2 ctl_wdata2 vss vss vccd vccd wdata2 sky130_fd_sc_hd__buf_2
xbuf_wdata3 ctl_wdata3 vss vss vccd vccd wdata3 sky130_fd_sc_hd__buf_2
.ends sacra_buffers
