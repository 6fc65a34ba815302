v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W: 1.5 reference units (8 um each)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=track}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=ckp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {W: wide and lvt, so 0.25 V of clock steers the whole tail at ff_hot and the tail stays in saturation at ss_cold} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=hold}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=ckn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {W: as M2} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=qn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=track}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=dp}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {lvt: drain headroom for the clock pair at ss_cold} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=qp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=track}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {W: as M4} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=qn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=qp}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {W: stronger than the data pair, so the slow crossing of a 1 GHz clock cannot flip the held state} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=qp}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=qn}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
T {as M6, the pair is symmetric} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 250 0 0 {name=R1 L=5.31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 280 0 0 {name=l30 lab=qp}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=vss}
T {3 kohm: 0.25 to 0.3 V swing over the corners} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 250 0 0 {name=R2 L=5.31 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 600 280 0 0 {name=l33 lab=qn}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=vss}
T {as R1} 640 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=ckp}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -400 250 0 0 {name=p6 lab=qn}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 350 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p9 lab=vss}
