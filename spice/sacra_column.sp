* sacra_column

.subckt sacra_column
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ col0 col1 col2 col3 sae pre_n we wd0 wd1 wd2 wd3 out0 out1 out2 out3 pre_gate_n vdda vss

* COLUMN SELECT INTERLOCK
* col is held in a latch that closes while sae is low. The controller moves col at
* the same clock edge that raises sae, so the next column must not reach the mux
* before the sense amplifiers have fired. The latch reopens only through sae, after
* the select gates below are already forced off.
xhold0 col0 sae vss vss vdda vdda col_held0 sky130_fd_sc_hd__dlxtp_1
xhold1 col1 sae vss vss vdda vdda col_held1 sky130_fd_sc_hd__dlxtp_1
xhold2 col2 sae vss vss vdda vdda col_held2 sky130_fd_sc_hd__dlxtp_1
xhold3 col3 sae vss vss vdda vdda col_held3 sky130_fd_sc_hd__dlxtp_1
xselect0 sae col_held0 vss vss vdda vdda sel0 sky130_fd_sc_hd__nor2b_2
xselect1 sae col_held1 vss vss vdda vdda sel1 sky130_fd_sc_hd__nor2b_2
xselect2 sae col_held2 vss vss vdda vdda sel2 sky130_fd_sc_hd__nor2b_2
xselect3 sae col_held3 vss vss vdda vdda sel3 sky130_fd_sc_hd__nor2b_2
xselect0_n sel0 vss vss vdda vdda sel0_n sky130_fd_sc_hd__inv_2
xselect1_n sel1 vss vss vdda vdda sel1_n sky130_fd_sc_hd__inv_2
xselect2_n sel2 vss vss vdda vdda sel2_n sky130_fd_sc_hd__inv_2
xselect3_n sel3 vss vss vdda vdda sel3_n sky130_fd_sc_hd__inv_2

* PRECHARGE INTERLOCK
* Precharge waits for sae and for every mux to be off. sae alone is not enough,
* because the nand fires about 0.3 ns before the sense amplifiers decide and the
* rising bitlines would reach their inputs through a mux that is still closing.
xmux_off sel0_n sel1_n sel2_n sel3_n vss vss vdda vdda mux_off sky130_fd_sc_hd__and4_2
xprecharge pre_n sae mux_off vss vss vdda vdda pre_gate_n sky130_fd_sc_hd__nand3b_4

* GROUP 0
xmux0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ dbl0 dblb0 vdda vss sacra_colmux
xsa0 dbl0 dblb0 sae out0 vdda vss sacra_sense_amp
xwd0 dbl0 dblb0 we wd0 vdda vss sacra_write_driver

* GROUP 1
xmux1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ dbl1 dblb1 vdda vss sacra_colmux
xsa1 dbl1 dblb1 sae out1 vdda vss sacra_sense_amp
xwd1 dbl1 dblb1 we wd1 vdda vss sacra_write_driver

* GROUP 2
xmux2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ dbl2 dblb2 vdda vss sacra_colmux
xsa2 dbl2 dblb2 sae out2 vdda vss sacra_sense_amp
xwd2 dbl2 dblb2 we wd2 vdda vss sacra_write_driver

* GROUP 3
xmux3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ dbl3 dblb3 vdda vss sacra_colmux
xsa3 dbl3 dblb3 sae out3 vdda vss sacra_sense_amp
xwd3 dbl3 dblb3 we wd3 vdda vss sacra_write_driver

* WIRE LOADS
* Select and sae lines run 50 um across the four groups, pre_gate_n 50 um along
* the precharge row, data lines 15 um, all at 0.2 fF/um.
csel0 sel0 vss 10f
csel1 sel1 vss 10f
csel2 sel2 vss 10f
csel3 sel3 vss 10f
csel0_n sel0_n vss 10f
csel1_n sel1_n vss 10f
csel2_n sel2_n vss 10f
csel3_n sel3_n vss 10f
csae sae vss 10f
cpre pre_gate_n vss 10f
cmux_off mux_off vss 2f
cdbl0 dbl0 vss 3f
cdblb0 dblb0 vss 3f
cdbl1 dbl1 vss 3f
cdblb1 dblb1 vss 3f
cdbl2 dbl2 vss 3f
cdblb2 dblb2 vss 3f
cdbl3 dbl3 vss 3f
cdblb3 dblb3 vss 3f
.ends sacra_column
