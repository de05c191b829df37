.include ../build/gate/sacra_ctrl.spice

.subckt sacra_ctrl_view clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4
+ temp_code5 temp_code6 temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7
+ t_hot0 t_hot1 t_hot2 t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we
+ mem_addr0 mem_addr1 mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2
+ mem_wdata3 ramp_done sa_out0 sa_out1 sa_out2 sa_out3 bias_en amp_en clamp preload_en ramp_arm
+ ramp_run code0 code1 code2 code3 code4 code5 wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8
+ wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold we wdata0
+ wdata1 wdata2 wdata3 dout0 dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 vccd vssd
x1 clk rst_n start temp_code0 temp_code1 temp_code2 temp_code3 temp_code4 temp_code5 temp_code6
+ temp_code7 t_cold0 t_cold1 t_cold2 t_cold3 t_cold4 t_cold5 t_cold6 t_cold7 t_hot0 t_hot1 t_hot2
+ t_hot3 t_hot4 t_hot5 t_hot6 t_hot7 ramp_mode0 ramp_mode1 hold mem_en mem_we mem_addr0 mem_addr1
+ mem_addr2 mem_addr3 mem_addr4 mem_addr5 mem_wdata0 mem_wdata1 mem_wdata2 mem_wdata3 ramp_done
+ sa_out0 sa_out1 sa_out2 sa_out3 bias_en amp_en clamp preload_en ramp_arm ramp_run code0 code1
+ code2 code3 code4 code5 wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11
+ wl_n12 wl_n13 wl_n14 wl_n15 col0 col1 col2 col3 pre_n sae bl_hold we wdata0 wdata1 wdata2 wdata3
+ dout0 dout1 dout2 dout3 dout_valid busy ramp_sel0 ramp_sel1 vccd vssd
+ sacra_ctrl_gates
.ends
