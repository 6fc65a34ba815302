v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCC-CG stack} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=1 W=216 nf=36 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=dnp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gnp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=inp}
T {W: wider for more g'mn, keeps the calibration zero out of triode at ff_hot; L: 1 um for smaller drain terms} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 L=1 W=216 nf=36 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=dnn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gnn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=inn}
T {W: as MN1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP1 L=1 W=800 nf=160 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=gpp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=dpp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=inp}
T {W: moves the calibration's zero up towards the IIP3 peak; L: as MN1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP2 L=1 W=800 nf=160 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=gpn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=dpn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=inn}
T {W: as MP1} 940 40 0 0 0.2 0.2 {}
T {Loads} 0 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=RLN1 L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=dnp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=vss}
T {L: 2.2 kohm for gain, lower than RLP to give the nMOS its Vds} 20 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 200 0 0 {name=RLN2 L=8.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 300 230 0 0 {name=l21 lab=dnn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=vss}
T {L: as RLN1} 320 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 0 0 {name=RLP1 L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l23 lab=dpp}
C {devices/lab_pin.sym} 600 230 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l25 lab=vss}
T {L: 2.7 kohm for gain, sets the current of the IIP3 peak} 620 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 200 0 0 {name=RLP2 L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l26 lab=dpn}
C {devices/lab_pin.sym} 900 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l28 lab=vss}
T {L: as RLP1} 920 230 0 0 0.2 0.2 {}
T {Gate bias} 0 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RCN1 L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l30 lab=gnp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l31 lab=vss}
T {L: 20 kohm, RcCc 0.4 us} 20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 400 0 0 {name=RCN2 L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 300 430 0 0 {name=l33 lab=gnn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=vss}
T {L: as RCN1} 320 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=RCP1 L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 600 430 0 0 {name=l36 lab=gpp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l37 lab=vss}
T {L: as RCN1} 620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=RCP2 L=17.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 900 430 0 0 {name=l39 lab=gpn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l40 lab=vss}
T {L: as RCN1} 920 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCN1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=gnp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=inn}
T {MF: 20 pF, cross-coupling well above 1/(2 pi Rc)} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CCN2 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l43 lab=gnn}
C {devices/lab_pin.sym} 300 630 0 0 {name=l44 lab=inp}
T {MF: as CCN1} 320 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CCP1 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l45 lab=gpp}
C {devices/lab_pin.sym} 600 630 0 0 {name=l46 lab=inn}
T {MF: 29 pF, the wide pMOS gate would take 17% of the swing from 20 pF} 620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CCP2 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l47 lab=gpn}
C {devices/lab_pin.sym} 900 630 0 0 {name=l48 lab=inp}
T {MF: as CCP1} 920 630 0 0 0.2 0.2 {}
T {Rc shorts while short is high} 0 730 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSN1 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=vbn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=short_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=gnp}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
T {W: about 300 ohm, gate tau 6 ns on 20 pF} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MSN2 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=short_b}
C {devices/lab_pin.sym} 320 830 0 0 {name=l55 lab=gnn}
C {devices/lab_pin.sym} 320 800 0 0 {name=l56 lab=vdd}
T {W: as MSN1} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MSP1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l58 lab=short}
C {devices/lab_pin.sym} 620 830 0 0 {name=l59 lab=gpp}
C {devices/lab_pin.sym} 620 800 0 0 {name=l60 lab=vss}
T {W: about 300 ohm up to the top code} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MSP2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 880 800 0 0 {name=l62 lab=short}
C {devices/lab_pin.sym} 920 830 0 0 {name=l63 lab=gpn}
C {devices/lab_pin.sym} 920 800 0 0 {name=l64 lab=vss}
T {W: as MSP1} 940 840 0 0 0.2 0.2 {}
T {Output combiner} 600 930 0 0 0.4 0.4 {}
T {The drains stay on their loads while short is high, so the step sees the same drain swing as the receive state.} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CON1 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l73 lab=dnp}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l74 lab=outp}
T {MF: 29 pF, 0.97 of the drain swing into 2 pF} 620 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=COP1 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l75 lab=dpp}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l76 lab=outp}
T {MF: as CON1} 920 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CON2 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l77 lab=dnn}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l78 lab=outn}
T {MF: as CON1} 1220 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=COP2 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l79 lab=dpn}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l80 lab=outn}
T {MF: as CON1} 1520 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=RON1 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l81 lab=dnp}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l83 lab=vss}
T {L: 30 kohm, output CM tau 0.3 us, 12 uA bypass} 620 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1200 0 0 {name=ROP1 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l84 lab=outp}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l85 lab=cop}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l86 lab=vss}
T {L: as RON1} 920 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RON2 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l87 lab=dnn}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l88 lab=outn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l89 lab=vss}
T {L: as RON1} 1220 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1200 0 0 {name=ROP2 L=26.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l91 lab=con}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l92 lab=vss}
T {L: as RON1} 1520 1230 0 0 0.2 0.2 {}
T {The Rco string spans both loads, so it is opened with en low to stop 27 uA flowing in power-down.} 600 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MEP L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l93 lab=cop}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l95 lab=dpp}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l96 lab=vss}
T {W: 1 kohm against 30 kohm; L: low leakage} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MEN L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l97 lab=con}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l99 lab=dpn}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l100 lab=vss}
T {W: as MEP} 1540 1440 0 0 0.2 0.2 {}
T {Step source} 0 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MJD L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l102 lab=jbias}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l103 lab=jbias}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l104 lab=vdd}
T {W: diode, a quarter of the source; L: output resistance} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MJO L=1 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l106 lab=jbias}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l107 lab=jsrc}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l108 lab=vdd}
T {W: 4x MJD, 49 mV a node at the zero} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RJS L=8.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l109 lab=jbias}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l110 lab=jsrc_r}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l112 lab=vss}
T {L: about 0.7 of attempt 2's current, keeps the nMOS out of triode} 620 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MJE L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l113 lab=jsrc_r}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l114 lab=inj}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l116 lab=vss}
T {W: small drop at 50 uA} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MJU L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l118 lab=inj}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l119 lab=jbias}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l120 lab=vdd}
T {W: holds the mirror off} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=MJP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l121 lab=jsrc}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l122 lab=src_p_b}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l123 lab=inp}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l124 lab=vdd}
T {W: steers to inp; lvt for the 1 V node} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1600 0 0 {name=MJN L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l125 lab=jsrc}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l126 lab=src_p}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l127 lab=inn}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l128 lab=vdd}
T {W: as MJP} 1840 1640 0 0 0.2 0.2 {}
T {Step sink} 0 1730 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MKD L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l129 lab=kbias}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l130 lab=kbias}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l132 lab=vss}
T {W: diode, a quarter of the sink; L: output resistance} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MKO L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l133 lab=ksnk}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l134 lab=kbias}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l136 lab=vss}
T {W: 4x MKD, matches the source} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1800 0 0 {name=RKS L=15.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l137 lab=ksnk_r}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l138 lab=kbias}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l139 lab=vss}
T {L: as RJS, matches the source} 620 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MKE L=0.18 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l141 lab=inj_b}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l142 lab=ksnk_r}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l143 lab=vdd}
T {W: small drop at 50 uA} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MKU L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l144 lab=kbias}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l145 lab=inj_b}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l147 lab=vss}
T {W: holds the mirror off} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MKN L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l148 lab=inn}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l149 lab=snk_n}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l150 lab=ksnk}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l151 lab=vss}
T {W: steers to inn, 0.1 V drop} 1540 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MKP L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l152 lab=inp}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l153 lab=snk_n_b}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l154 lab=ksnk}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l155 lab=vss}
T {W: as MKN} 1840 1840 0 0 0.2 0.2 {}
T {Local logic} 0 1930 0 0 0.4 0.4 {}
T {All logic devices use L = 0.18 to keep power-down leakage low.} 0 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=MIS1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l157 lab=short}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l158 lab=short_b}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l159 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MIS2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l160 lab=short_b}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l161 lab=short}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l163 lab=vss}
T {W: drives 90 fF of switch gates} 40 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2050 0 0 {name=MIP1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2020 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 280 2050 0 0 {name=l165 lab=src_p}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l166 lab=src_p_b}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2150 0 0 {name=MIP2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l168 lab=src_p_b}
C {devices/lab_pin.sym} 280 2150 0 0 {name=l169 lab=src_p}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l171 lab=vss}
T {W: minimum inverter} 340 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2050 0 0 {name=MIK1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l173 lab=snk_n}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l174 lab=snk_n_b}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l175 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=MIK2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2120 0 0 {name=l176 lab=snk_n_b}
C {devices/lab_pin.sym} 580 2150 0 0 {name=l177 lab=snk_n}
C {devices/lab_pin.sym} 620 2180 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l179 lab=vss}
T {W: minimum inverter} 640 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2050 0 0 {name=MNA1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2020 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 880 2050 0 0 {name=l181 lab=step_en}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l182 lab=inj_b}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2050 0 0 {name=MNA2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2020 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 1080 2050 0 0 {name=l185 lab=en}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l186 lab=inj_b}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l187 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2150 0 0 {name=MNA3 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l188 lab=inj_b}
C {devices/lab_pin.sym} 880 2150 0 0 {name=l189 lab=step_en}
C {devices/lab_pin.sym} 920 2180 0 0 {name=l190 lab=nand_mid}
C {devices/lab_pin.sym} 920 2150 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2150 0 0 {name=MNA4 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2120 0 0 {name=l192 lab=nand_mid}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l193 lab=en}
C {devices/lab_pin.sym} 1120 2180 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1120 2150 0 0 {name=l195 lab=vss}
T {W: NAND of step_en and en, stacked nMOS doubled} 1140 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2050 0 0 {name=MII1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2020 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 1380 2050 0 0 {name=l197 lab=inj_b}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l198 lab=inj}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2150 0 0 {name=MII2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2120 0 0 {name=l200 lab=inj}
C {devices/lab_pin.sym} 1380 2150 0 0 {name=l201 lab=inj_b}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1420 2150 0 0 {name=l203 lab=vss}
T {W: minimum inverter} 1440 2190 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 100 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 150 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 250 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=short}
C {devices/ipin.sym} -400 350 0 0 {name=p8 lab=src_p}
C {devices/ipin.sym} -400 400 0 0 {name=p9 lab=snk_n}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=step_en}
C {devices/ipin.sym} -400 500 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -400 550 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p13 lab=vss}
