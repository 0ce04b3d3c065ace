.subckt sar_logic CLK RST_N TRIM_OVR TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DECISION
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE CAL_DONE VDD VSS

* INPUT BRIDGES
* The thresholds and output levels follow the corner's vdd, not the VDD pin, so the search
* runs with the supply held steady.
Ainputs [CLK RST_N DECISION TRIM_OVR TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0]
+ [clk_d rst_n_d cmp_d ovr_d in5_d in4_d in3_d in2_d in1_d in0_d] sar_inputs
.model sar_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* SEARCH LOGIC
* Port order is the module's: inputs clk rst_n cmp ovr code_in[5:0], outputs code[5:0] cmp_clk done.
Asearch [clk_d rst_n_d cmp_d ovr_d in5_d in4_d in3_d in2_d in1_d in0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_trim.vvp"] delay=100p

* OUTPUT BRIDGES
Aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a strobe_a done_a] sar_outputs
.model sar_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* BUFFERS
Xbuffer5 CODE5 code5_a VDD VSS sg13g2_buf_1
Xbuffer4 CODE4 code4_a VDD VSS sg13g2_buf_1
Xbuffer3 CODE3 code3_a VDD VSS sg13g2_buf_1
Xbuffer2 CODE2 code2_a VDD VSS sg13g2_buf_1
Xbuffer1 CODE1 code1_a VDD VSS sg13g2_buf_1
Xbuffer0 CODE0 code0_a VDD VSS sg13g2_buf_1
Xstrobe STROBE strobe_a VDD VSS sg13g2_buf_2
Xdone CAL_DONE done_a VDD VSS sg13g2_buf_1

.ends
