* bukira: receiver front end, top level
* The deck includes the cells, this file and one bukira_logic: the RTL through
* d_cosim, which every receiver bench runs, or the synthesised netlist on kit
* cells, for the power-down bench only. That netlist has no clock tree and its
* timing is not closed: on transistors at tt its code registers load a clock
* early, so it fails the search.

.subckt bukira rfp rfn lo2p lo2n clk enable vbn mode1 mode0
+ code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ outip outin outqp outqn done code5 code4 code3 code2 code1 code0
+ bbip bbin bbqp bbqn vdd vss

* enable to the analog blocks
xen_buf enable vss vss vdd vdd en sky130_fd_sc_hd__buf_4

* search logic
xlogic clk enable mode1 mode0 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp
+ l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_done l_short l_src_early l_snk_early l_step l_det
+ l_az l_sum l_cmpclk l_lo l_mix vdd vss bukira_logic

* step steering delay
* The step drivers lag sum, which changes on the same clock edge, so the
* detector's plate switches open before the baseband nodes start to move.
xdly_src l_src_early l_src vdd vss step_delay
xdly_snk l_snk_early l_snk vdd vss step_delay

* kit buffers at the logic outputs
* buf_4 where a control fans out to switches in both TIAs
xb_code0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xb_code1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb_code2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb_code3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb_code4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb_code5 l_code5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xb_done l_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xb_short l_short vss vss vdd vdd rc_short sky130_fd_sc_hd__buf_4
xb_src l_src vss vss vdd vdd src_p sky130_fd_sc_hd__buf_4
xb_snk l_snk vss vss vdd vdd snk_n sky130_fd_sc_hd__buf_4
xb_step l_step vss vss vdd vdd step_en sky130_fd_sc_hd__buf_2
xb_det l_det vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2
xb_az l_az vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xb_sum l_sum vss vss vdd vdd sum sky130_fd_sc_hd__buf_2
xb_cmpclk l_cmpclk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xb_lo l_lo vss vss vdd vdd lo_en sky130_fd_sc_hd__buf_2
xb_mix l_mix vss vss vdd vdd mix_on sky130_fd_sc_hd__buf_2

* bias
xdac code0 code1 code2 code3 code4 code5 vbp_dac en vdd vss dac
xbuffers vbp_dac vbp vbn vbn_buf en vdd vss bias_buffer

* clock generator
xclock lo2p lo2n p1 p2 p3 p4 lo_en vdd vss clockgen

* mixer and TIAs
xcore rfp rfn bbip bbin bbqp bbqn outip outin outqp outqn p1 p2 p3 p4 ret bbcm
+ vbp vbn_buf rc_short src_p snk_n step_en en vdd vss core
xmixer_bias rfp rfn bbip bbin bbqp bbqn ret bbcm mix_on en vdd vss vbn_buf vbp mixer_bias

* g2 detector
xdetector bbip bbin bbqp bbqn az sum cmp_clk cmp det_en vdd vss detector

* estimated wire loads outside the drawn core, lengths from the floorplan in
* doc/blocks/floorplan.md
* phase lines, driver to core edge
* Their 4 ohm of met3 against the 0.1 pF of two coupled switch gates is a
* time constant under 1 ps, so only their capacitance is kept.
cwire_p1 p1 vss 21f
cwire_p2 p2 vss 21f
cwire_p3 p3 vss 21f
cwire_p4 p4 vss 21f

* pins, baseband nodes to the detector and bias lines
cwire_rfp rfp vss 24f
cwire_rfn rfn vss 24f
cwire_bbip bbip vss 28f
cwire_bbin bbin vss 28f
cwire_bbqp bbqp vss 28f
cwire_bbqn bbqn vss 28f
cwire_vbp vbp vss 33f
cwire_vbn vbn_buf vss 33f

* bias return and switch body, mixer bias cell to core edge
cwire_ret ret vss 22f
cwire_bbcm bbcm vss 22f
.ends bukira

* six kit clock delay buffers, about 2.1 ns at tt, 1.6 ns at ff_hot and 3.5 ns at ss_cold
* Not dlygate4sd3: the kit's ss model of its 0.42/0.5 um hvt pMOS conducts
* 0.47 uA at a Vgs of 0, which put power-down at ss over 5 uA.
.subckt step_delay in out vdd vss
x1 in vss vss vdd vdd d1 sky130_fd_sc_hd__clkdlybuf4s50_1
x2 d1 vss vss vdd vdd d2 sky130_fd_sc_hd__clkdlybuf4s50_1
x3 d2 vss vss vdd vdd d3 sky130_fd_sc_hd__clkdlybuf4s50_1
x4 d3 vss vss vdd vdd d4 sky130_fd_sc_hd__clkdlybuf4s50_1
x5 d4 vss vss vdd vdd d5 sky130_fd_sc_hd__clkdlybuf4s50_1
x6 d5 vss vss vdd vdd out sky130_fd_sc_hd__clkdlybuf4s50_1
.ends step_delay
