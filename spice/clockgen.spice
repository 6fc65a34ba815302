* Four-phase 25% clock generator: CML divide-by-two, self-biased CMOS converters, AND gating and drivers
.subckt clockgen lo2p lo2n p1 p2 p3 p4 lo_en vdd vss

* bias and input buffer
xbias lo_en vcm nbias en_b vdd vss cg_bias
xinput lo2p lo2n vcm nbias ckp ckn vdd vss cg_input

* divide-by-two, master gives I and slave gives Q
xmaster sn sp ckp ckn ip in nbias vdd vss cg_latch
xslave ip in ckn ckp sp sn nbias vdd vss cg_latch

* start state
* The kick pulls the master's in low for a few ns after lo_en rises, so the
* divider leaves its balanced state the same way at every start.
xkick lo_en in settle vdd vss cg_kick

* conversion to CMOS
* Each converter gives its own signal (early) and, one gate later, the
* complement of it, which is the late copy of the opposite signal.
xconvi in en_b settle i_e ib_l vdd vss cg_conv
xconvib ip en_b settle ib_e i_l vdd vss cg_conv
xconvq sn en_b settle q_e qb_l vdd vss cg_conv
xconvqb sp en_b settle qb_e q_l vdd vss cg_conv

* 25% phases
* Input b starts each phase and takes the late copy, input a ends it and
* takes the early one, so adjacent phases never overlap.
xand1 qb_e i_l a1 vdd vss cg_and
xand2 i_e q_l a2 vdd vss cg_and
xand3 q_e ib_l a3 vdd vss cg_and
xand4 ib_e qb_l a4 vdd vss cg_and

* drivers
xdrive1 a1 p1 vdd vss cg_driver
xdrive2 a2 p2 vdd vss cg_driver
xdrive3 a3 p3 vdd vss cg_driver
xdrive4 a4 p4 vdd vss cg_driver
.ends clockgen
