.subckt sacra_analog ibias vref bias_en amp_en clamp preload_en ramp_arm ramp_run
+ code0 code1 code2 code3 code4 code5 ramp_done
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 
+ col0 col1 col2 col3 pre_n sae bl_hold we wdata0 wdata1 wdata2 wdata3
+ sa_out0 sa_out1 sa_out2 sa_out3 vpuf vdda vss

* RAMP AND REGULATOR
xramp ibias vref bias_en ramp_arm ramp_run code0 code1 code2 code3 code4 code5 vramp ramp_done pbias vdda vss sacra_ramp
xreg vramp vpuf amp_en clamp preload_en pbias vdda vss sacra_regulator_wired

* ARRAY AND COLUMN PERIPHERY
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 
+ wl_n0 wl_n1 wl_n2 wl_n3 wl_n4 wl_n5 wl_n6 wl_n7 wl_n8 wl_n9 wl_n10 wl_n11 wl_n12 wl_n13 wl_n14 wl_n15 
+ pre_gate_n bl_hold vpuf vdda vss sacra_array
xcol bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 
+ col0 col1 col2 col3 sae pre_n we wdata0 wdata1 wdata2 wdata3 sa_out0 sa_out1 sa_out2 sa_out3 pre_gate_n vdda vss sacra_column
.ends
