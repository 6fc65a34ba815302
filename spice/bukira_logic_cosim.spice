* bukira_logic as RTL in Icarus through d_cosim
* The deck defines the model bukira_cal_rtl (d_cosim, simulation="ivlng") with the
* compiled build/rtl/bukira_cal.vvp. d_cosim lists the bits of each vector MSB first.

.subckt bukira_logic clk enable mode1 mode0 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp
+ code5 code4 code3 code2 code1 code0 done rc_short src_p snk_n step_en det_en az sum cmp_clk lo_en mix_on
+ vdd vss

* inputs to digital
ain [cmp code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 mode1 mode0 enable clk]
+ [d_cmp d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_m1 d_m0 d_en d_clk] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

acal [d_cmp d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_m1 d_m0 d_en d_clk]
+ [d_mix d_lo d_cmpclk d_sum d_az d_det d_step d_snk d_src d_short d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ bukira_cal_rtl

* outputs to the kit buffers
* 200 ps edges, close to a small kit gate's, into the buffer inputs.
aout [d_mix d_lo d_cmpclk d_sum d_az d_det d_step d_snk d_src d_short d_done d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [mix_on lo_en cmp_clk sum az det_en step_en snk_n src_p rc_short done code5 code4 code3 code2 code1 code0]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.ends bukira_logic
