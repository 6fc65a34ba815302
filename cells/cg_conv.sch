v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
T {72 fF: about five times the inverter input} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R1 L=43 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=x1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=gate}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
T {50 kohm: keeps the input corner well below 0.5 GHz} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=settle}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
T {shorts R1 in power-down and during the kick, so the first stage starts at its trip point} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=head1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=en_b}
C {devices/lab_pin.sym} 920 0 0 0 {name=l13 lab=vdd}
T {hvt: off in power-down} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l14 lab=head1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l17 lab=vdd}
T {W: trip point near mid-supply with M4 and M2} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l18 lab=x1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=gate}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l21 lab=vss}
T {W: with M3, a trip point near mid-supply at every corner} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l24 lab=en_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=vss}
T {holds x1 and the input at vss in power-down} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 250 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 280 0 0 {name=l27 lab=head2}
C {devices/lab_pin.sym} 280 250 0 0 {name=l28 lab=en_b}
C {devices/lab_pin.sym} 320 250 0 0 {name=l29 lab=vdd}
T {as M2, so the second stage has the same trip point as the first} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M7 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l30 lab=head2}
C {devices/lab_pin.sym} 620 280 0 0 {name=l31 lab=x2}
C {devices/lab_pin.sym} 580 250 0 0 {name=l32 lab=x1}
C {devices/lab_pin.sym} 620 250 0 0 {name=l33 lab=vdd}
T {M3 at 0.42 times: same trip point, less standing current} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l34 lab=x2}
C {devices/lab_pin.sym} 920 280 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 250 0 0 {name=l36 lab=x1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l37 lab=vss}
T {M4 at 0.42 times} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l38 lab=x2}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l40 lab=en_b}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l41 lab=vss}
T {holds x2 at vss in power-down} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l43 lab=early}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l44 lab=x2}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l45 lab=vdd}
T {W: drives the late NOR and one NAND input} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M11 L=0.18 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l46 lab=early}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l48 lab=x2}
C {devices/lab_pin.sym} 20 500 0 0 {name=l49 lab=vss}
T {L: off in power-down} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M12 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l51 lab=mid}
C {devices/lab_pin.sym} 280 500 0 0 {name=l52 lab=settle}
C {devices/lab_pin.sym} 320 500 0 0 {name=l53 lab=vdd}
T {W: wide, so it adds little to the late edge} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M13 L=0.15 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l54 lab=mid}
C {devices/lab_pin.sym} 620 530 0 0 {name=l55 lab=late_b}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=early}
C {devices/lab_pin.sym} 620 500 0 0 {name=l57 lab=vdd}
T {W: sets the NOR delay, which is the non-overlap gap} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l58 lab=late_b}
C {devices/lab_pin.sym} 920 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l60 lab=early}
C {devices/lab_pin.sym} 920 500 0 0 {name=l61 lab=vss}
T {W: fast fall of the late signal, which does not time a phase} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l62 lab=late_b}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l64 lab=settle}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l65 lab=vss}
T {holds late_b low while the converters settle, so no phase rises} 1240 440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=en_b}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=settle}
C {devices/opin.sym} -400 150 0 0 {name=p4 lab=early}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=late_b}
C {devices/iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p7 lab=vss}
