v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=slow}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=lo_en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W: resets the delay quickly when lo_en falls} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=slow}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=lo_en}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {L: weak pull-down, sets the kick length with C1} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=slow}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {72 fF: kick near 3 ns at tt} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l12 lab=late}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 lab=slow}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {hvt: off in power-down} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=late}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=slow}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {W: minimum, drives one inverter} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l20 lab=stop}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l21 lab=late}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {W: drives the four settle switches and NOR inputs} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l23 lab=stop}
C {devices/lab_pin.sym} 20 280 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=late}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
T {L: off in power-down} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M7 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l27 lab=pull}
C {devices/lab_pin.sym} 320 280 0 0 {name=l28 lab=mid}
C {devices/lab_pin.sym} 280 250 0 0 {name=l29 lab=lo_en}
C {devices/lab_pin.sym} 320 250 0 0 {name=l30 lab=vss}
T {W: about twice the latch tail, so the kick wins over the hold pair} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M8 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l31 lab=mid}
C {devices/lab_pin.sym} 620 280 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l33 lab=stop}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 lab=vss}
T {W: as M7} 640 190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=lo_en}
C {devices/opin.sym} -400 50 0 0 {name=p2 lab=pull}
C {devices/opin.sym} -400 100 0 0 {name=p3 lab=stop}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
