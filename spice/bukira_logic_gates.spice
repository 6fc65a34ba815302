* bukira_logic as the synthesised netlist on kit cells, for the power-down
* bench only. It has no clock tree and its timing is not closed: on transistors
* at tt its code registers load a clock early, so it fails the search.
* The deck also includes build/logic/bukira_cal_gates.spice (make logic).

.subckt bukira_logic clk enable mode1 mode0 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp
+ code5 code4 code3 code2 code1 code0 done rc_short src_p snk_n step_en det_en az sum cmp_clk lo_en mix_on
+ vdd vss
xcal clk enable mode0 mode1 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp
+ code0 code1 code2 code3 code4 code5 done rc_short src_p snk_n step_en det_en az sum cmp_clk lo_en mix_on
+ vdd vss bukira_cal
.ends bukira_logic
