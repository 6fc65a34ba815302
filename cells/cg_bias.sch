v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=lo_en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {on in power-down} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=lo_en}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {L: off in power-down} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=top}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {W: small drop, L: off in power-down} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R1 L=9.38 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=vss}
T {5 kohm: reference (vdd - Vgs) / 7 kohm in the loads own type, so every swing is a ratio of like resistors} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R2 L=3.28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vss}
T {2 kohm: lifts vcm about 0.2 V above nbias} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.3 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {W: wide, so its low Vgs leaves more of a 1.62 V supply across the reference at ff_hot; every tail is a multiple of it} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 lab=nbias}
C {devices/lab_pin.sym} 20 280 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
T {holds every tail off in power-down} 40 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=lo_en}
C {devices/opin.sym} -400 50 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -400 100 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 150 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 250 0 0 {name=p6 lab=vss}
