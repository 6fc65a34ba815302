v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=nand}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W: fast rise of nand, so the phase ends early, hvt: off in power-down} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=nand}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {W: as M1, rise on b does not time a phase} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nand}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=stack}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {W: series pair at 1.5 times the pull-up} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.18 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=stack}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {Input b starts the phase. At the foot of the stack it also discharges the stack node.} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=nand}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {hvt: off in power-down} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=nand}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {W: drives the driver input at fan-out 3} 1540 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=b}
C {devices/opin.sym} -400 100 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
