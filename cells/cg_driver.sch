v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W: fan-out 3 into the output stage} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.18 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {L: off in power-down} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.18 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {L: 5 nA off at ff_hot; regular, because hvt rose too slowly into the core at 1.62 V} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=26 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {W: fall faster than rise, which sets part of the gap} 940 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 50 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=vss}
