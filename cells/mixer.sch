v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switches} 0 -120 0 0 0.4 0.4 {}
T {Bodies sit on bbcm in an isolated p-well, because the gates swing to 2.4 V.} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=rfp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g1p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=bbip}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=bbcm}
T {W: Rsw 14 ohm at 1.43 V Vgs, 0.12 pF gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS2 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=rfn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=g1n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=bbin}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=bbcm}
T {W: as MS1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=rfp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=g2p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=bbqp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=bbcm}
T {W: as MS1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MS4 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=rfn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=g2n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=bbqn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=bbcm}
T {W: as MS1} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS5 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=rfp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=g3p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=bbin}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=bbcm}
T {W: as MS1} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS6 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=rfn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=g3n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=bbip}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=bbcm}
T {W: as MS1} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS7 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=rfp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=g4p}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=bbqn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=bbcm}
T {W: as MS1} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MS8 L=0.15 W=76 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=rfn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=g4n}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=bbqp}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=bbcm}
T {W: as MS1} 2140 40 0 0 0.2 0.2 {}
T {Gate coupling} 0 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CG1P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l34 lab=g1p}
T {W: 0.62 pF, 0.88 of the phase swing on the gate; bottom plate on the phase, which the driver holds} 20 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CG1N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l35 lab=p1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l36 lab=g1n}
T {W: as CG1P} 320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CG2P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l37 lab=p2}
C {devices/lab_pin.sym} 600 170 0 0 {name=l38 lab=g2p}
T {W: as CG1P} 620 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CG2N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l39 lab=p2}
C {devices/lab_pin.sym} 900 170 0 0 {name=l40 lab=g2n}
T {W: as CG1P} 920 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CG3P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l41 lab=p3}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l42 lab=g3p}
T {W: as CG1P} 1220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CG3N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l43 lab=p3}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l44 lab=g3n}
T {W: as CG1P} 1520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CG4P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l45 lab=p4}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l46 lab=g4p}
T {W: as CG1P} 1820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CG4N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l47 lab=p4}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l48 lab=g4n}
T {W: as CG1P} 2120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RG1P L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l49 lab=g1p}
C {devices/lab_pin.sym} 0 430 0 0 {name=l50 lab=ret}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=vss}
T {L: 20 kohm, gate tau 13 ns against a 1 ns period} 20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=RG1N L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l52 lab=g1n}
C {devices/lab_pin.sym} 300 430 0 0 {name=l53 lab=ret}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 lab=vss}
T {L: as RG1P} 320 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RG2P L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l55 lab=g2p}
C {devices/lab_pin.sym} 600 430 0 0 {name=l56 lab=ret}
C {devices/lab_pin.sym} 580 400 0 0 {name=l57 lab=vss}
T {L: as RG1P} 620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=RG2N L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l58 lab=g2n}
C {devices/lab_pin.sym} 900 430 0 0 {name=l59 lab=ret}
C {devices/lab_pin.sym} 880 400 0 0 {name=l60 lab=vss}
T {L: as RG1P} 920 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 400 0 0 {name=RG3P L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l61 lab=g3p}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l62 lab=ret}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l63 lab=vss}
T {L: as RG1P} 1220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 400 0 0 {name=RG3N L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l64 lab=g3n}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l65 lab=ret}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l66 lab=vss}
T {L: as RG1P} 1520 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 400 0 0 {name=RG4P L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l67 lab=g4p}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l68 lab=ret}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l69 lab=vss}
T {L: as RG1P} 1820 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 400 0 0 {name=RG4N L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l70 lab=g4n}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l71 lab=ret}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l72 lab=vss}
T {L: as RG1P} 2120 430 0 0 0.2 0.2 {}
T {Baseband shunt} 0 530 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CSH1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l73 lab=bbip}
C {devices/lab_pin.sym} 0 630 0 0 {name=l74 lab=vss}
T {MF: Csh 9 pF} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CSH2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l75 lab=bbin}
C {devices/lab_pin.sym} 300 630 0 0 {name=l76 lab=vss}
T {MF: as CSH1} 320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CSH3 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 lab=bbqp}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 lab=vss}
T {MF: as CSH1} 620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CSH4 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l79 lab=bbqn}
C {devices/lab_pin.sym} 900 630 0 0 {name=l80 lab=vss}
T {MF: as CSH1} 920 630 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {devices/iopin.sym} -400 50 0 0 {name=p2 lab=rfn}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=bbip}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=bbin}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=bbqp}
C {devices/iopin.sym} -400 250 0 0 {name=p6 lab=bbqn}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -400 350 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 400 0 0 {name=p9 lab=p3}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=p4}
C {devices/ipin.sym} -400 500 0 0 {name=p11 lab=ret}
C {devices/ipin.sym} -400 550 0 0 {name=p12 lab=bbcm}
C {devices/iopin.sym} -400 600 0 0 {name=p13 lab=vss}
