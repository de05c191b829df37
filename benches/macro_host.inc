* CONTROLLER AND MEMORY-PORT HOST
* Both run in one Icarus process, which is all that ngspice can hold. The host still
* reaches the macro pins through its own drivers and 1k.
xlogic clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4 temp_code5 temp_code6
+ temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7 t_hot0 t_hot1 t_hot2
+ t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we mem_addr0 mem_addr1
+ mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2 mem_wdata3 ramp_done
+ sa_out0 sa_out1 sa_out2 sa_out3 busy dout_valid ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en
+ ctl_ramp_arm ctl_ramp_run ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0
+ ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4 ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9
+ ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13 ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2
+ ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 dout0
+ dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 host_start host_hold host_mem_en host_mem_we
+ host_mem_addr0 host_mem_addr1 host_mem_addr2 host_mem_addr3 host_mem_addr4 host_mem_addr5
+ host_mem_wdata0 host_mem_wdata1 host_mem_wdata2 host_mem_wdata3 host_reset vccd 0
+ sacra_ctrl_host_view
.include host_pins.inc

* BUFFERS AND ANALOG
xcore ctl_bias_en ctl_amp_en ctl_clamp ctl_preload_en ctl_ramp_arm ctl_ramp_run ctl_code0 ctl_code1
+ ctl_code2 ctl_code3 ctl_code4 ctl_code5 ctl_wl_n0 ctl_wl_n1 ctl_wl_n2 ctl_wl_n3 ctl_wl_n4
+ ctl_wl_n5 ctl_wl_n6 ctl_wl_n7 ctl_wl_n8 ctl_wl_n9 ctl_wl_n10 ctl_wl_n11 ctl_wl_n12 ctl_wl_n13
+ ctl_wl_n14 ctl_wl_n15 ctl_col0 ctl_col1 ctl_col2 ctl_col3 ctl_pre_n ctl_sae ctl_bl_hold ctl_we
+ ctl_wdata0 ctl_wdata1 ctl_wdata2 ctl_wdata3 ramp_done sa_out0 sa_out1 sa_out2 sa_out3 ibias vref
+ vpuf vdda vccd 0
+ sacra_core
