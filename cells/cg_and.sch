v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nand}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W: fast rise of nand, so the phase ends early} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=nand}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.18 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=nand}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {L: off in power-down} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 L=0.18 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {Input b is the one whose rise starts the phase. At the foot of the stack it must also discharge the stack node, which delays the phase start and widens the gap.} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=nand}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=vdd}
T {hvt: off in power-down} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=nand}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {W: drives the driver's first stage at fan-out 4} 640 150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 50 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 100 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
