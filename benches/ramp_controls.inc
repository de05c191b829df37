* Controls of the regulator benches: supply, references, and the BIAS, RAMP and SETTLE controls
* through buf_2 cells and 100 Ohm. Each deck sets code and t_preload_off.
.param t_bias=1u t_ramp=11u
.func bit(x, k) {floor(x / pow(2, k)) - 2 * floor(x / pow(2, k + 1))}

* SUPPLY AND REFERENCES
vdd vdda 0 {vdd}
ibias ibias 0 dc 1u
vref_source vref_source 0 0.6
rref vref_source vref 1k

* CONTROLS
vbias_en bias_en_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd})
ven en_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd})
vclamp clamp_source 0 pwl(0 {vdd} {t_bias} {vdd} {t_bias+1n} 0)
vpreload_en preload_en_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd} {t_preload_off} {vdd} {t_preload_off+1n} 0)
varm arm_source 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vdd} {t_ramp} {vdd} {t_ramp+1n} 0)
vrun run_source 0 pwl(0 0 {t_ramp} 0 {t_ramp+1n} {vdd})
vhigh high_source 0 {vdd}
vcode0 code0_source 0 {vdd * bit(code, 0)}
vcode1 code1_source 0 {vdd * bit(code, 1)}
vcode2 code2_source 0 {vdd * bit(code, 2)}
vcode3 code3_source 0 {vdd * bit(code, 3)}
vcode4 code4_source 0 {vdd * bit(code, 4)}
vcode5 code5_source 0 {vdd * bit(code, 5)}
rbias_en bias_en_source bias_en_in 100
ren en_source en_in 100
rclamp clamp_source clamp_in 100
rpreload_en preload_en_source preload_en_in 100
rarm arm_source arm_in 100
rrun run_source run_in 100
rhigh high_source high_in 100
rcode0 code0_source code0_in 100
rcode1 code1_source code1_in 100
rcode2 code2_source code2_in 100
rcode3 code3_source code3_in 100
rcode4 code4_source code4_in 100
rcode5 code5_source code5_in 100
xbuf_bias_en bias_en_in 0 0 vdda vdda bias_en sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vdda vdda clamp sky130_fd_sc_hd__buf_2
xbuf_preload_en preload_en_in 0 0 vdda vdda preload_en sky130_fd_sc_hd__buf_2
xbuf_arm arm_in 0 0 vdda vdda arm sky130_fd_sc_hd__buf_2
xbuf_run run_in 0 0 vdda vdda run sky130_fd_sc_hd__buf_2
xbuf_high high_in 0 0 vdda vdda high sky130_fd_sc_hd__buf_2
xbuf_code0 code0_in 0 0 vdda vdda code0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_in 0 0 vdda vdda code1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_in 0 0 vdda vdda code2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_in 0 0 vdda vdda code3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4_in 0 0 vdda vdda code4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5_in 0 0 vdda vdda code5 sky130_fd_sc_hd__buf_2
