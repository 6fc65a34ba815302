v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ap}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=yp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {lvt: about 0.8 V down shift} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=an}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=yn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=yp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {W: one mirror unit, 42 uA} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=yn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -300 50 0 0 {name=p2 lab=an}
C {devices/opin.sym} -300 100 0 0 {name=p3 lab=yp}
C {devices/opin.sym} -300 150 0 0 {name=p4 lab=yn}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -300 250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p7 lab=vss}
