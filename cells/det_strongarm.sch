v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a NAND output latch, cmp high when inp is above inn} -400 -760 0 0 0.35 0.35 {}

C {devices/ipin.sym} -380 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -570 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -380 -540 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -380 -510 0 0 {name=p4 lab=en}
C {devices/opin.sym} -380 -480 0 0 {name=p5 lab=cmp}
C {devices/iopin.sym} -380 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 -420 0 0 {name=p7 lab=vss}

T {clock gating} -400 -300 0 0 0.3 0.3 {}
T {L: 0.18 on the gating and latch gates, one device of each stage is off in power-down} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -180 0 0 {name=MNC_P1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -210 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 -180 0 0 {name=MNC_P2 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -210 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -270 -180 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -230 -150 0 0 {name=l7 lab=clk_b}
C {devices/lab_pin.sym} -230 -180 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=MNC_N1 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l9 lab=clk_b}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l11 lab=clk_mid}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 -60 0 0 {name=MNC_N2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -90 0 0 {name=l13 lab=clk_mid}
C {devices/lab_pin.sym} -270 -60 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -230 -30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -230 -60 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=MIC_P L=0.18 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l18 lab=clk_b}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l19 lab=clk_i}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -60 0 0 {name=MIC_N L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l21 lab=clk_i}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l22 lab=clk_b}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l24 lab=vss}
T {W: sharp clock edge on the tail and four reset gates} -60 -190 0 0 0.2 0.2 {}

T {StrongARM core} 300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l32 lab=outn}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l33 lab=vdd}
T {W: regenerative pMOS, twice the nMOS for a balanced latch} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l37 lab=vdd}
T {W: matches MPP} 640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l40 lab=drainp}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l41 lab=vss}
T {W: regenerative nMOS, small for low output load} 340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l43 lab=outn}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l44 lab=drainn}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l45 lab=vss}
T {W: matches MNP} 640 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -360 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l46 lab=drainp}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l47 lab=inp}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l48 lab=tail}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l49 lab=vss}
T {W/L: minimum input pair. Its gate charge kicks back onto the high-impedance integrator outputs,
and with 4 um devices the kick flipped 2 mV decisions. lvt: with the standard device the pair
hardly conducts at the 0.71 V of vref at ss_cold and the latch never resolves} 340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -360 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l50 lab=drainn}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l52 lab=tail}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l53 lab=vss}
T {W/L: matches MIP} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -240 0 0 {name=MT L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -270 0 0 {name=l54 lab=tail}
C {devices/lab_pin.sym} 430 -240 0 0 {name=l55 lab=clk_i}
C {devices/lab_pin.sym} 470 -210 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 470 -240 0 0 {name=l57 lab=vss}
T {W: tail switch, decision within a few ns} 490 -250 0 0 0.2 0.2 {}

T {reset to vdd while clk is low} 900 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=MRON L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l61 lab=clk_i}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l63 lab=vdd}
T {W: minimum, equal on all four nodes} 940 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MROP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l65 lab=clk_i}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=MRDP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l69 lab=clk_i}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l70 lab=drainp}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MRDN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l73 lab=clk_i}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l74 lab=drainn}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l75 lab=vdd}

T {output latch, set by a falling outn} 300 0 0 0 0.3 0.3 {}
T {W: minimum} 300 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MLA_P1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l81 lab=setn}
C {devices/lab_pin.sym} 320 130 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 320 100 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 100 0 0 {name=MLA_P2 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 430 100 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 470 130 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 470 100 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MLA_N1 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l88 lab=q}
C {devices/lab_pin.sym} 280 220 0 0 {name=l89 lab=setn}
C {devices/lab_pin.sym} 320 250 0 0 {name=l90 lab=qa_mid}
C {devices/lab_pin.sym} 320 220 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 220 0 0 {name=MLA_N2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 190 0 0 {name=l92 lab=qa_mid}
C {devices/lab_pin.sym} 430 220 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 470 250 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 470 220 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MLB_P1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l97 lab=resetn}
C {devices/lab_pin.sym} 620 130 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 620 100 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MLB_P2 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 730 100 0 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 770 130 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 770 100 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MLB_N1 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l104 lab=qb}
C {devices/lab_pin.sym} 580 220 0 0 {name=l105 lab=resetn}
C {devices/lab_pin.sym} 620 250 0 0 {name=l106 lab=qb_mid}
C {devices/lab_pin.sym} 620 220 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 220 0 0 {name=MLB_N2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 190 0 0 {name=l108 lab=qb_mid}
C {devices/lab_pin.sym} 730 220 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 770 250 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 770 220 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MOUT_P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l113 lab=qb}
C {devices/lab_pin.sym} 920 130 0 0 {name=l114 lab=cmp}
C {devices/lab_pin.sym} 920 100 0 0 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MOUT_N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 0 {name=l116 lab=cmp}
C {devices/lab_pin.sym} 880 220 0 0 {name=l117 lab=qb}
C {devices/lab_pin.sym} 920 250 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 920 220 0 0 {name=l119 lab=vss}
T {W: output buffer into the logic} 940 90 0 0 0.2 0.2 {}

T {buffers between core and latch} 900 -300 0 0 0.3 0.3 {}
T {The latch inputs load outp and outn differently in its two states, which gave the comparator a memory of
its last decision, so each core output first drives one identical inverter pair. W, L: minimum} 900 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MBA_P[1:0] L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l131 lab=outn,outp}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l132 lab=outn_b,outp_b}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l133 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MBA_N[1:0] L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l134 lab=outn_b,outp_b}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l135 lab=outn,outp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=MBB_P[1:0] L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l139 lab=outn_b,outp_b}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l140 lab=setn,resetn}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MBB_N[1:0] L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l142 lab=setn,resetn}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l143 lab=outn_b,outp_b}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l145 lab=vss}

