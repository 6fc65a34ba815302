v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {W: four mirror units, 170 uA for a fast x} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {W: switches fully on the shifted 0.4 V swing} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=mirror}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=mirror}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
T {W: keeps the diode near 1 V at 170 uA} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=mirror}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=lo_en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {holds x high in power-down, so out is low} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 920 30 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 920 0 0 0 {name=l28 lab=vdd}
T {hvt: off in power-down} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
T {W sets the threshold on the slow x edges and so the phase width. 0.3 um of it moves the duty by about 4%, the gap by about 40 ps.} 940 150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 50 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 100 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 150 0 0 {name=p4 lab=lo_en}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -300 250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p7 lab=vss}
