Bukira power-down current with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/tia.spice
.include ../build/netlist/mixer.spice
.include ../build/netlist/mixer_bias.spice
.include ../spice/core.spice
.include ../spice/clockgen.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/bias_buffer.spice
.include ../spice/detector.spice
.include ../build/logic/bukira_cal_gates.spice
.include ../spice/bukira_logic_gates.spice
.include ../spice/bukira.spice

.param vdd=1.8
.param vbn_pin=0.10

vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_s clk 50
ven enable 0 0
vm1 mode1 0 0
vm0 mode0 0 0
vci5 ci5 0 0
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn 10k

* quiet 2fLO and RF sources
rlop lo2p 0 50
rlon lo2n 0 50
rrfp rfp_a 0 50
rrfn rfn_a 0 50
cblkp rfp_a rfp 1n
cblkn rfn_a rfn 1n

xdut rfp rfn lo2p lo2n clk enable vbn mode1 mode0 ci5 ci4 ci3 ci2 ci1 ci0
+ outip outin outqp outqn done code5 code4 code3 code2 code1 code0
+ bbip bbin bbqp bbqn vdd 0 bukira
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

.save i(vdd) i(vvbn)
.tran 1n 3u

.control
set num_threads=1
run
meas tran idd avg i(vdd) from=1u to=3u
meas tran ivbn avg i(vvbn) from=1u to=3u
let current_ua = 1e6*(abs(idd) + abs(ivbn))
print current_ua
.endc
.end
