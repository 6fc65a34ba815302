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
C {devices/lab_pin.sym} 0 170 0 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l34 lab=g1p}
T {W: 0.62 pF, 0.88 of the phase swing on the gate} 20 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CG1N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l35 lab=p1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l36 lab=g1n}
T {W: as CG1P} 320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CG2P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l37 lab=p2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l38 lab=g2p}
T {W: as CG1P} 620 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CG2N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l39 lab=p2}
C {devices/lab_pin.sym} 900 230 0 0 {name=l40 lab=g2n}
T {W: as CG1P} 920 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CG3P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l41 lab=p3}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l42 lab=g3p}
T {W: as CG1P} 1220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CG3N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l43 lab=p3}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l44 lab=g3n}
T {W: as CG1P} 1520 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CG4P model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l45 lab=p4}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l46 lab=g4p}
T {W: as CG1P} 1820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CG4N model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l47 lab=p4}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l48 lab=g4n}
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
T {Gate-bias return} 0 730 0 0 0.4 0.4 {}
T {ret is bbcm plus 0.3 V while receiving and vss otherwise. 2.9 uA flows into the baseband nodes while receiving, none in calibration.} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 850 0 0 {name=RA1 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 820 0 0 {name=l81 lab=bbip}
C {devices/lab_pin.sym} 0 880 0 0 {name=l82 lab=bbcm}
C {devices/lab_pin.sym} -20 850 0 0 {name=l83 lab=vss}
T {L: 25 kohm, so the return network settles within the first 0.7 us of reception} 20 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 850 0 0 {name=RA2 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 820 0 0 {name=l84 lab=bbin}
C {devices/lab_pin.sym} 300 880 0 0 {name=l85 lab=bbcm}
C {devices/lab_pin.sym} 280 850 0 0 {name=l86 lab=vss}
T {L: as RA1} 320 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 850 0 0 {name=RA3 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 820 0 0 {name=l87 lab=bbqp}
C {devices/lab_pin.sym} 600 880 0 0 {name=l88 lab=bbcm}
C {devices/lab_pin.sym} 580 850 0 0 {name=l89 lab=vss}
T {L: as RA1} 620 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 850 0 0 {name=RA4 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 820 0 0 {name=l90 lab=bbqn}
C {devices/lab_pin.sym} 900 880 0 0 {name=l91 lab=bbcm}
C {devices/lab_pin.sym} 880 850 0 0 {name=l92 lab=vss}
T {L: as RA1} 920 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 850 0 0 {name=CBODY model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l93 lab=bbcm}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l94 lab=vss}
T {W: 2 pF, quiets the well against the junction swing} 1220 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1050 0 0 {name=RX L=29.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l95 lab=bbcm}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l96 lab=shift}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l97 lab=vss}
T {L: 33 kohm, with RY sets a 0.4 V shift, of which gate charge pumping takes about 0.1 V} 20 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1050 0 0 {name=RY L=22.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l98 lab=shift_top}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l99 lab=shift}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l100 lab=vss}
T {L: 25 kohm, about 12 uA} 320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MRU L=0.18 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l102 lab=mix_b}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l103 lab=shift_top}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l104 lab=vdd}
T {W: small against 25 kohm} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=MRP L=0.18 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l105 lab=shift}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l106 lab=mix_b}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l107 lab=ret}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l108 lab=vdd}
T {W: passes 1.5 V with about 1 kohm, so ret rises within 0.3 us} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MRD L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l109 lab=ret}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l110 lab=mix_b}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l112 lab=vss}
T {W: holds the gates at vss when off} 1240 1090 0 0 0.2 0.2 {}
T {RF-pin hold} 0 1180 0 0 0.4 0.4 {}
T {Holds the pins near the baseband DC before the mixer starts. Thevenin 2.2 kohm, so the 1 nF blocks charge with tau 2.3 us. 200 uA a pin, calibration only.} 0 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MHUP L=0.18 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l114 lab=hold_b}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l115 lab=hup}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l116 lab=vdd}
T {W: 330 ohm, part of the divider} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1300 0 0 {name=RHUP L=15.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l117 lab=hup}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l118 lab=rfp}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l119 lab=vss}
T {L: 3.7 kohm} 320 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1300 0 0 {name=RHDP L=19.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l120 lab=rfp}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l121 lab=hdp}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l122 lab=vss}
T {L: 4.6 kohm, ratio for 0.98 V} 620 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MHDP L=0.18 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l123 lab=hdp}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l124 lab=hold}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l126 lab=vss}
T {W: 190 ohm} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MHUN L=0.18 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l128 lab=hold_b}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l129 lab=hun}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l130 lab=vdd}
T {W: as MHUP} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 1300 0 0 {name=RHUN L=15.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l131 lab=hun}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l132 lab=rfn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l133 lab=vss}
T {L: as RHUP} 1520 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1300 0 0 {name=RHDN L=19.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l134 lab=rfn}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l135 lab=hdn}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l136 lab=vss}
T {L: as RHDP} 1820 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MHDN L=0.18 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l137 lab=hdn}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l138 lab=hold}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l140 lab=vss}
T {W: as MHDP} 2140 1340 0 0 0.2 0.2 {}
T {Local logic} 0 1430 0 0 0.4 0.4 {}
T {All logic devices use L = 0.18 to keep power-down leakage low.} 0 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MLA1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l142 lab=mix_on}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l143 lab=mix_b}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1550 0 0 {name=MLA2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1520 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 220 1580 0 0 {name=l147 lab=mix_b}
C {devices/lab_pin.sym} 220 1550 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MLA3 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l149 lab=mix_b}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l150 lab=mix_on}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l151 lab=mix_mid}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=MLA4 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1620 0 0 {name=l153 lab=mix_mid}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l154 lab=en}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 220 1650 0 0 {name=l156 lab=vss}
T {W: NAND of mix_on and en} 240 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1550 0 0 {name=MLB1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l158 lab=mix_on}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l159 lab=mix_n}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MLB2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l161 lab=mix_n}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l162 lab=mix_on}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 620 1650 0 0 {name=l164 lab=vss}
T {W: minimum inverter} 640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1550 0 0 {name=MLC1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1520 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 880 1550 0 0 {name=l166 lab=mix_n}
C {devices/lab_pin.sym} 920 1580 0 0 {name=l167 lab=hold_b}
C {devices/lab_pin.sym} 920 1550 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1550 0 0 {name=MLC2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l171 lab=hold_b}
C {devices/lab_pin.sym} 1120 1550 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1650 0 0 {name=MLC3 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1620 0 0 {name=l173 lab=hold_b}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l174 lab=mix_n}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l175 lab=hold_mid}
C {devices/lab_pin.sym} 920 1650 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1650 0 0 {name=MLC4 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1620 0 0 {name=l177 lab=hold_mid}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=l178 lab=en}
C {devices/lab_pin.sym} 1120 1680 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1120 1650 0 0 {name=l180 lab=vss}
T {W: NAND of en and not mix_on} 1140 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1550 0 0 {name=MLD1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1520 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1380 1550 0 0 {name=l182 lab=hold_b}
C {devices/lab_pin.sym} 1420 1580 0 0 {name=l183 lab=hold}
C {devices/lab_pin.sym} 1420 1550 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1650 0 0 {name=MLD2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l185 lab=hold}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l186 lab=hold_b}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l188 lab=vss}
T {W: minimum inverter} 1440 1690 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=rfn}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=bbip}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=bbin}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=bbqp}
C {devices/iopin.sym} -400 250 0 0 {name=p6 lab=bbqn}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -400 350 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 400 0 0 {name=p9 lab=p3}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=p4}
C {devices/ipin.sym} -400 500 0 0 {name=p11 lab=mix_on}
C {devices/ipin.sym} -400 550 0 0 {name=p12 lab=en}
C {devices/iopin.sym} -400 600 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 650 0 0 {name=p14 lab=vss}
