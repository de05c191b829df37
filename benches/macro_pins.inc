.func u8(x) {x < 0 ? x + 256 : x}
.func bit(x, k) {floor(u8(x) / pow(2, k)) - 2 * floor(u8(x) / pow(2, k + 1))}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vccd vccd 0 {vdd}
ibias ibias 0 dc 1u
vref_source vref_source 0 0.6
rref vref_source vref 1k

* RESET
vreset reset_source 0 pwl(0 0 125n 0 126n {vdd})
rreset reset_source rst_n 1k

* TEMPERATURE CODE, THRESHOLDS AND RAMP MODE
vtemp_code0 temp_code0_source 0 {vdd * bit(temp_code, 0)}
rtemp_code0 temp_code0_source temp_code0 1k
vtemp_code1 temp_code1_source 0 {vdd * bit(temp_code, 1)}
rtemp_code1 temp_code1_source temp_code1 1k
vtemp_code2 temp_code2_source 0 {vdd * bit(temp_code, 2)}
rtemp_code2 temp_code2_source temp_code2 1k
vtemp_code3 temp_code3_source 0 {vdd * bit(temp_code, 3)}
rtemp_code3 temp_code3_source temp_code3 1k
vtemp_code4 temp_code4_source 0 {vdd * bit(temp_code, 4)}
rtemp_code4 temp_code4_source temp_code4 1k
vtemp_code5 temp_code5_source 0 {vdd * bit(temp_code, 5)}
rtemp_code5 temp_code5_source temp_code5 1k
vtemp_code6 temp_code6_source 0 {vdd * bit(temp_code, 6)}
rtemp_code6 temp_code6_source temp_code6 1k
vtemp_code7 temp_code7_source 0 {vdd * bit(temp_code, 7)}
rtemp_code7 temp_code7_source temp_code7 1k
vt_cold0 t_cold0_source 0 {vdd * bit(t_cold, 0)}
rt_cold0 t_cold0_source t_cold0 1k
vt_cold1 t_cold1_source 0 {vdd * bit(t_cold, 1)}
rt_cold1 t_cold1_source t_cold1 1k
vt_cold2 t_cold2_source 0 {vdd * bit(t_cold, 2)}
rt_cold2 t_cold2_source t_cold2 1k
vt_cold3 t_cold3_source 0 {vdd * bit(t_cold, 3)}
rt_cold3 t_cold3_source t_cold3 1k
vt_cold4 t_cold4_source 0 {vdd * bit(t_cold, 4)}
rt_cold4 t_cold4_source t_cold4 1k
vt_cold5 t_cold5_source 0 {vdd * bit(t_cold, 5)}
rt_cold5 t_cold5_source t_cold5 1k
vt_cold6 t_cold6_source 0 {vdd * bit(t_cold, 6)}
rt_cold6 t_cold6_source t_cold6 1k
vt_cold7 t_cold7_source 0 {vdd * bit(t_cold, 7)}
rt_cold7 t_cold7_source t_cold7 1k
vt_hot0 t_hot0_source 0 {vdd * bit(t_hot, 0)}
rt_hot0 t_hot0_source t_hot0 1k
vt_hot1 t_hot1_source 0 {vdd * bit(t_hot, 1)}
rt_hot1 t_hot1_source t_hot1 1k
vt_hot2 t_hot2_source 0 {vdd * bit(t_hot, 2)}
rt_hot2 t_hot2_source t_hot2 1k
vt_hot3 t_hot3_source 0 {vdd * bit(t_hot, 3)}
rt_hot3 t_hot3_source t_hot3 1k
vt_hot4 t_hot4_source 0 {vdd * bit(t_hot, 4)}
rt_hot4 t_hot4_source t_hot4 1k
vt_hot5 t_hot5_source 0 {vdd * bit(t_hot, 5)}
rt_hot5 t_hot5_source t_hot5 1k
vt_hot6 t_hot6_source 0 {vdd * bit(t_hot, 6)}
rt_hot6 t_hot6_source t_hot6 1k
vt_hot7 t_hot7_source 0 {vdd * bit(t_hot, 7)}
rt_hot7 t_hot7_source t_hot7 1k
vramp_mode0 ramp_mode0_source 0 {vdd * bit(ramp_mode, 0)}
rramp_mode0 ramp_mode0_source ramp_mode0 1k
vramp_mode1 ramp_mode1_source 0 {vdd * bit(ramp_mode, 1)}
rramp_mode1 ramp_mode1_source ramp_mode1 1k
