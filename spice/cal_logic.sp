* Calibration logic

.subckt cal_logic clk rst_n mode0 mode1 cmp code0 code1 code2 code3 code4 bias_full bias_plus strobe done vdd vss

* Input bridges
* The thresholds bracket half of the 1.2 V supply. Between them a bridge
* reports an unknown level, which the cosim wrapper ignores.
Ainputs [%vd(mode1 vss) %vd(mode0 vss) %vd(cmp vss) %vd(rst_n vss) %vd(clk vss)]
+ [mode1_d mode0_d cmp_d rst_n_d clk_d] cal_input
.model cal_input adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p

* SAR in Icarus
* The delay stands for the clock-to-output time of the synthesised flops.
* ngspice lowercases the path and only warns if the file is missing, so the
* path after substitution must be lowercase.
Asar [mode1_d mode0_d cmp_d rst_n_d clk_d]
+ [bias_plus_d bias_full_d done_d strobe_d code4_d code3_d code2_d code1_d code0_d] cal_sar
.model cal_sar d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/duitap_cal_cosim.vvp"]

* Output bridges
* Edges of 200 ps match a lightly loaded standard-cell output, so the buffers
* below see a realistic input slope. The fixed 1.2 V level only drives those
* buffers, which restore the levels to the real supply.
Aoutputs [bias_plus_d bias_full_d done_d strobe_d code4_d code3_d code2_d code1_d code0_d]
+ [%vd(bias_plus_in vss) %vd(bias_full_in vss) %vd(done_in vss) %vd(strobe_in vss)
+ %vd(code4_in vss) %vd(code3_in vss) %vd(code2_in vss) %vd(code1_in vss) %vd(code0_in vss)] cal_output
.model cal_output dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p

* Output buffers
Xbuffer_code0 code0 code0_in vdd vss sg13g2_buf_2
Xbuffer_code1 code1 code1_in vdd vss sg13g2_buf_2
Xbuffer_code2 code2 code2_in vdd vss sg13g2_buf_2
Xbuffer_code3 code3 code3_in vdd vss sg13g2_buf_2
Xbuffer_code4 code4 code4_in vdd vss sg13g2_buf_2
Xbuffer_strobe strobe strobe_in vdd vss sg13g2_buf_4
Xbuffer_done done done_in vdd vss sg13g2_buf_1
Xbuffer_bias_full bias_full bias_full_in vdd vss sg13g2_buf_1
Xbuffer_bias_plus bias_plus bias_plus_in vdd vss sg13g2_buf_1

* Estimated routes to the DAC and the comparator
Croute_code0 code0 vss 30f
Croute_code1 code1 vss 30f
Croute_code2 code2 vss 30f
Croute_code3 code3 vss 30f
Croute_code4 code4 vss 30f
Croute_strobe strobe vss 30f
Croute_bias_full bias_full vss 30f
Croute_bias_plus bias_plus vss 30f

.ends
