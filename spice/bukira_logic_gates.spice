* bukira_logic as the synthesised netlist on kit cells
* The deck also includes build/logic/bukira_cal_gates.spice (make logic).

.subckt bukira_logic clk enable mode1 mode0 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp
+ code5 code4 code3 code2 code1 code0 done rc_short src_p snk_n step_en det_en az sum cmp_clk lo_en mix_on
+ vdd vss
xcal clk enable mode0 mode1 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp
+ code0 code1 code2 code3 code4 code5 done rc_short src_early snk_early step_en det_en az sum cmp_clk lo_en mix_on
+ vdd vss bukira_cal

* step steering delay
* Six kit delay gates (about 3 ns at tt, 2 ns at ff_hot) hold the step back
* behind sum, which changes on the same clock edge, so the detector's plate
* switches open before the baseband nodes start to move.
xdly_src1 src_early vss vss vdd vdd src_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdly_src2 src_d1 vss vss vdd vdd src_d2 sky130_fd_sc_hd__dlygate4sd3_1
xdly_src3 src_d2 vss vss vdd vdd src_d3 sky130_fd_sc_hd__dlygate4sd3_1
xdly_src4 src_d3 vss vss vdd vdd src_d4 sky130_fd_sc_hd__dlygate4sd3_1
xdly_src5 src_d4 vss vss vdd vdd src_d5 sky130_fd_sc_hd__dlygate4sd3_1
xdly_src6 src_d5 vss vss vdd vdd src_p sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk1 snk_early vss vss vdd vdd snk_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk2 snk_d1 vss vss vdd vdd snk_d2 sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk3 snk_d2 vss vss vdd vdd snk_d3 sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk4 snk_d3 vss vss vdd vdd snk_d4 sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk5 snk_d4 vss vss vdd vdd snk_d5 sky130_fd_sc_hd__dlygate4sd3_1
xdly_snk6 snk_d5 vss vss vdd vdd snk_n sky130_fd_sc_hd__dlygate4sd3_1
.ends bukira_logic
