v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=0.57 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=lo2p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=lo2n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {L: 100 ohm differential termination} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=lo2p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 lab=gp}
T {0.1 pF: ten times the gate, 0.5 ns with R2} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 lab=lo2n}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=gn}
T {as C1} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R2 L=9.38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vss}
T {5 kohm: high-pass near 0.3 GHz} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R3 L=9.38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=gn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
T {as R2} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=gp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l17 lab=vss}
T {W: switches the tail with 0.45 V differential at the pins} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l18 lab=ckp}
C {devices/lab_pin.sym} 20 280 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 lab=gn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 lab=vss}
T {as M1} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M3 L=0.3 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 320 280 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 250 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 320 250 0 0 {name=l25 lab=vss}
T {W: two reference units} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 250 0 0 {name=R4 L=2.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l26 lab=top}
C {devices/lab_pin.sym} 600 280 0 0 {name=l27 lab=ckn}
C {devices/lab_pin.sym} 580 250 0 0 {name=l28 lab=vss}
T {1.6 kohm: 0.3 V swing a side} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 250 0 0 {name=R5 L=2.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l29 lab=top}
C {devices/lab_pin.sym} 900 280 0 0 {name=l30 lab=ckp}
C {devices/lab_pin.sym} 880 250 0 0 {name=l31 lab=vss}
T {as R4} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 250 0 0 {name=R6 L=2.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l33 lab=top}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=vss}
T {Shared load drops the clock common mode below the latch outputs, so the latch clock pairs keep drain headroom.} 1240 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=lo2p}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=lo2n}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=ckp}
C {devices/opin.sym} -400 250 0 0 {name=p6 lab=ckn}
C {devices/iopin.sym} -400 300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 350 0 0 {name=p8 lab=vss}
