Mixer switch on-resistance with inverter gate drive, and RF-pin hold charging
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/mixer.spice
.include ../build/netlist/mixer_bias.spice
.include ../build/netlist/bias_buffer.spice

.param vdd=1.8
* the TIA input DC follows 0.575 of the supply through the vbn level stage
.param bbdc={0.575*vdd}
.param vbn_pin=0.10
.param vbp_mid=0.50

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vmix mix_on 0 {vdd}
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer
vvbp vbp 0 {vbp_mid}

* 25% phases at 1 GHz, 50 ps edges, through kit inverters like the clock drivers
vph1 ph1 0 pulse({vdd} 0 0.20n 50p 50p 190p 1n)
vph2 ph2 0 pulse({vdd} 0 0.45n 50p 50p 190p 1n)
vph3 ph3 0 pulse({vdd} 0 0.70n 50p 50p 190p 1n)
vph4 ph4 0 pulse({vdd} 0 0.95n 50p 50p 190p 1n)
xdp1 p1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.74 as=2.9 pd=12.32 ps=16.32
xdn1 p1 ph1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdp2 p2 ph2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.74 as=2.9 pd=12.32 ps=16.32
xdn2 p2 ph2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdp3 p3 ph3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.74 as=2.9 pd=12.32 ps=16.32
xdn3 p3 ph3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdp4 p4 ph4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.74 as=2.9 pd=12.32 ps=16.32
xdn4 p4 ph4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* baseband held at the TIA input DC, small differential across the RF pins
vbb bbsrc 0 {bbdc}
rbip bbsrc bbip 20
rbin bbsrc bbin 20
rbqp bbsrc bbqp 20
rbqn bbsrc bbqn 20
vrfp rfsrcp 0 {bbdc}
vrfn rfsrcn 0 {bbdc}
rrfp rfsrcp rfp 20
rrfn rfsrcn rfn 20

xmix rfp rfn bbip bbin bbqp bbqn p1 p2 p3 p4 ret bbcm vss mixer
xmix_bias rfp rfn bbip bbin bbqp bbqn ret bbcm mix_on en vdd vss vbn vbp mixer_bias

* second copy in calibration: mixer off, RF pins held, 1 nF blocks start discharged
vmixoff mix_off 0 0
rbh1 bbsrc bbh1 200
rbh2 bbsrc bbh2 200
rbh3 bbsrc bbh3 200
rbh4 bbsrc bbh4 200
vrs rsrc 0 0
rsp2 rsrc rs2p 50
rsn2 rsrc rs2n 50
cblkp rs2p rfhp 1n
cblkn rs2n rfhn 1n
xhold rfhp rfhn bbh1 bbh2 bbh3 bbh4 0 0 0 0 ret_h bbcm_h vss mixer
xhold_bias rfhp rfhn bbh1 bbh2 bbh3 bbh4 ret_h bbcm_h mix_off en vdd vss vbn vbp mixer_bias
.ic v(rfhp)=0 v(rfhn)=0

* phases start at their mean, so the gates start at their steady bias
.ic v(p1)=0.43 v(p2)=0.43 v(p3)=0.43 v(p4)=0.43

.control
set num_threads=1

* on-resistance of the p1 switch at the top of its phase, in period 50.
* Clock feedthrough swamps a one-sided reading, so the signal is applied
* with both signs and the difference is taken.
alter vrfp dc = 0.97
alter vrfn dc = 1.01
tran 1p 51n 49n
let i_path = (v(rfsrcp) - v(rfp)) / 20
let v_path = v(rfp) - v(bbip)
meas tran i_neg avg i_path from=50.38n to=50.44n
meas tran v_neg avg v_path from=50.38n to=50.44n

alter vrfp dc = 1.01
alter vrfn dc = 0.97
tran 1p 51n 49n
let i_path = (v(rfsrcp) - v(rfp)) / 20
let v_path = v(rfp) - v(bbip)
let vgs_wave = v(xmix.g1p) - v(bbip)
let vgd_wave = v(xmix.g1p) - v(rfp)
let vgb_wave = v(xmix.g1p) - v(bbcm)
let vdb_wave = v(rfp) - v(bbcm)
meas tran i_pos avg i_path from=50.38n to=50.44n
meas tran v_pos avg v_path from=50.38n to=50.44n
meas tran vgs_on avg vgs_wave from=50.38n to=50.44n
meas tran gate_high max v(xmix.g1p) from=49n to=51n
meas tran gate_low min v(xmix.g1p) from=49n to=51n
meas tran ret_v avg v(ret) from=49n to=51n
meas tran body_v avg v(bbcm) from=49n to=51n
meas tran vgs_max max vgs_wave from=49n to=51n
meas tran vgs_min min vgs_wave from=49n to=51n
meas tran vgd_max max vgd_wave from=49n to=51n
meas tran vgb_max max vgb_wave from=49n to=51n
meas tran vdb_max max vdb_wave from=49n to=51n
meas tran hold_gate max v(xhold.g1p) from=49n to=51n
let rsw_ohm = (v_pos - tran1.v_neg) / (i_pos - tran1.i_neg)
print rsw_ohm vgs_on gate_high gate_low ret_v body_v vgs_max vgs_min vgd_max vgb_max vdb_max hold_gate

* hold charging, with the running copy's clocks stopped
alter @vph1[pulse] = [ 1.8 1.8 0 50p 50p 190p 1n ]
alter @vph2[pulse] = [ 1.8 1.8 0 50p 50p 190p 1n ]
alter @vph3[pulse] = [ 1.8 1.8 0 50p 50p 190p 1n ]
alter @vph4[pulse] = [ 1.8 1.8 0 50p 50p 190p 1n ]
tran 10n 20u
meas tran rf_14us find v(rfhp) at=14u
meas tran rf_20us find v(rfhp) at=20u
meas tran rfn_20us find v(rfhn) at=20u
let rf_half = rf_20us/2
meas tran t_half when v(rfhp)=$&rf_half
let hold_tau_us = 1e6 * t_half / 0.6931
let error_14us_mv = 1e3 * (rf_20us - rf_14us)
print hold_tau_us rf_20us rfn_20us error_14us_mv
.endc

.end
