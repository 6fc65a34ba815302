* detector: g2 sign detector for the calibration loop

* The replica half sees the same clocks, switch charge and auto-zero as the
* signal half but has its inputs on vss, so the comparator reads only what
* the baseband nodes added.
.subckt detector bbip bbin bbqp bbqn az sum cmp_clk cmp det_en vdd vss
Xreference vref det_en vdd vss det_reference

* signal half
Xint_signal bbip bbin bbqp bbqn vref ninv_signal out_signal az sum det_en vdd vss det_integrator
Xota_signal vref ninv_signal out_signal det_en vdd vss det_ota

* replica half
Xint_replica vss vss vss vss vref ninv_replica out_replica az sum det_en vdd vss det_integrator
Xota_replica vref ninv_replica out_replica det_en vdd vss det_ota

* cmp high when the signal output ends below the replica
Xcomparator out_replica out_signal cmp_clk det_en cmp vdd vss det_strongarm
.ends detector
