* Four-phase 25% clock generator: CML divide-by-two, CMOS AND gating and drivers
.subckt clockgen lo2p lo2n p1 p2 p3 p4 lo_en vdd vss

* bias and input buffer
xbias lo_en vcm nbias vdd vss cg_bias
xinput lo2p lo2n vcm nbias ckp ckn vdd vss cg_input

* divide-by-two, master gives I and slave gives Q
xmaster sn sp ckp ckn ip in nbias vdd vss cg_latch
xslave ip in ckn ckp sp sn nbias vdd vss cg_latch

* level shift and conversion to CMOS
xshifti ip in ipl inl nbias vdd vss cg_shift
xshiftq sp sn spl snl nbias vdd vss cg_shift
xc2ci ipl inl ci lo_en nbias vdd vss cg_c2c
xc2cib inl ipl cib lo_en nbias vdd vss cg_c2c
xc2cq spl snl cq lo_en nbias vdd vss cg_c2c
xc2cqb snl spl cqb lo_en nbias vdd vss cg_c2c

* 25% phases
* Input b of cg_and starts the phase and input a ends it, so every phase sees the same stack position.
xand1 cqb ci a1 vdd vss cg_and
xand2 ci cq a2 vdd vss cg_and
xand3 cq cib a3 vdd vss cg_and
xand4 cib cqb a4 vdd vss cg_and

* drivers
xdrive1 a1 p1 vdd vss cg_driver
xdrive2 a2 p2 vdd vss cg_driver
xdrive3 a3 p3 vdd vss cg_driver
xdrive4 a4 p4 vdd vss cg_driver
.ends clockgen
