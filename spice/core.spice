* Bukira core: eight mixer switches and the I and Q TIAs

.subckt core rfp rfn bbip bbin bbqp bbqn outip outin outqp outqn p1 p2 p3 p4
+ ret bbcm vbp vbn short src_p snk_n step_en en vdd vss

xmixer rfp rfn bbip bbin bbqp bbqn p1 p2 p3 p4 ret bbcm vss mixer

xtia_i bbip bbin outip outin vbp vbn short src_p snk_n step_en en vdd vss tia
xtia_q bbqp bbqn outqp outqn vbp vbn short src_p snk_n step_en en vdd vss tia

.ends core
