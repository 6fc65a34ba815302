v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA gate biases: a unity-gain vbp buffer (pMOS pair, 0.15 to 0.78 V), and a unity-gain vbn buffer fed by a level stage (replica of the TIA nMOS on a tap of vdd)} -400 -760 0 0 0.35 0.35 {}

C {devices/ipin.sym} -380 -600 0 0 {name=p1 lab=vbp_in}
C {devices/opin.sym} -380 -570 0 0 {name=p2 lab=vbp_out}
C {devices/ipin.sym} -380 -540 0 0 {name=p3 lab=vbn_in}
C {devices/opin.sym} -380 -510 0 0 {name=p4 lab=vbn_out}
C {devices/ipin.sym} -380 -480 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -380 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -380 -420 0 0 {name=p7 lab=vss}

T {vbp buffer bias} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MBP_DIO L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {W/L: one unit of the 1:30 tail mirror} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -450 0 0 {name=RBP L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l6 lab=pbias_r}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l7 lab=vss}
T {L: about 130 kohm, 8 uA reference} 30 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=MBP_EN L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l8 lab=pbias_r}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l11 lab=vss}
T {L: 0.18, off in power-down} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MBP_OFF L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l15 lab=vdd}
T {W: minimum, holds the tail gate at vdd when off} 40 -210 0 0 0.2 0.2 {}

T {vbp buffer, pMOS pair into nMOS mirror} 400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MBP_TAIL L=1 W=60 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l22 lab=ptail}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l23 lab=vdd}
T {W: 30 units, about 200 uA, slew into 80 pF} 440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -450 0 0 {name=MBP_INP L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l24 lab=ptail}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l25 lab=vbp_in}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l26 lab=pmirror}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l27 lab=vdd}
T {W/L: wide for gm/Id and L=1 for gain, lvt for headroom at 0.73 V, body effect helps at 0.10 V} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -450 0 0 {name=MBP_INN L=1 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l28 lab=ptail}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l29 lab=vbp_fb}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l30 lab=vbp_out}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l31 lab=vdd}
T {W/L: matches MBP_INP} 740 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MBP_MD L=2 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l32 lab=pmirror}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l33 lab=pmirror}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l35 lab=vss}
T {W/L: long and wide, low Vgs keeps the pair saturated at 0.10 V in} 440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MBP_MO L=2 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l36 lab=vbp_out}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l37 lab=pmirror}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l39 lab=vss}
T {W/L: matches MBP_MD, low Vdsat for 0.10 V out} 740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MBP_PU L=0.18 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l42 lab=vbp_out}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l43 lab=vdd}
T {W: pulls 80 pF of pMOS gates to vdd within 0.1 us} 740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 -450 0 0 {name=RFBP L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -480 0 0 {name=l44 lab=vbp_out}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l45 lab=vbp_fb}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l46 lab=vss}
T {L: 0.5 kohm feedback link, the only path to the gate of MBP_INN, so the stability testbench can inject across it. Its pole with that gate sits above 100 MHz} 1030 -460 0 0 0.2 0.2 {}

T {enable inverter} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MINV_P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l51 lab=en}
C {devices/lab_pin.sym} 20 130 0 0 {name=l52 lab=en_b}
C {devices/lab_pin.sym} 20 100 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MINV_N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l55 lab=en}
C {devices/lab_pin.sym} 20 250 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l57 lab=vss}
T {L: 0.18, one side off in power-down} 40 90 0 0 0.2 0.2 {}

T {vbn buffer bias} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MBN_EN L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l61 lab=en_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l62 lab=nbias_r}
C {devices/lab_pin.sym} 20 400 0 0 {name=l63 lab=vdd}
T {L: 0.18, off in power-down} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 530 0 0 {name=RBN L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 500 0 0 {name=l64 lab=nbias_r}
C {devices/lab_pin.sym} 0 560 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} -20 530 0 0 {name=l66 lab=vss}
T {L: about 130 kohm, 8 uA reference} 30 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MBN_DIO L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 0 {name=l67 lab=nbias}
C {devices/lab_pin.sym} -20 650 0 0 {name=l68 lab=nbias}
C {devices/lab_pin.sym} 20 680 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 20 650 0 0 {name=l70 lab=vss}
T {W/L: one unit of the tail mirrors and of the replica sink} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MBN_OFF L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l71 lab=nbias}
C {devices/lab_pin.sym} -20 780 0 0 {name=l72 lab=en_b}
C {devices/lab_pin.sym} 20 810 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l74 lab=vss}
T {W: minimum, holds the tail gate at vss when off} 40 770 0 0 0.2 0.2 {}

T {vbn buffer, nMOS pair into pMOS mirror} 400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MBN_MD L=2 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l81 lab=nmirror}
C {devices/lab_pin.sym} 420 430 0 0 {name=l82 lab=nmirror}
C {devices/lab_pin.sym} 420 400 0 0 {name=l83 lab=vdd}
T {W/L: lvt and wide, so vbn_out reaches 0.1 V below a 1.62 V supply} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=MBN_MO L=2 W=320 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=l85 lab=nmirror}
C {devices/lab_pin.sym} 720 430 0 0 {name=l86 lab=vbn_out}
C {devices/lab_pin.sym} 720 400 0 0 {name=l87 lab=vdd}
T {W/L: matches MBN_MD} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MBN_INP L=1 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l88 lab=nmirror}
C {devices/lab_pin.sym} 380 550 0 0 {name=l89 lab=vbn_t}
C {devices/lab_pin.sym} 420 580 0 0 {name=l90 lab=ntail}
C {devices/lab_pin.sym} 420 550 0 0 {name=l91 lab=vss}
T {W/L: near weak inversion for gm, L=1 for gain} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MBN_INN L=1 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 520 0 0 {name=l92 lab=vbn_out}
C {devices/lab_pin.sym} 680 550 0 0 {name=l93 lab=vbn_fb}
C {devices/lab_pin.sym} 720 580 0 0 {name=l94 lab=ntail}
C {devices/lab_pin.sym} 720 550 0 0 {name=l95 lab=vss}
T {W/L: matches MBN_INP} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MBN_TAIL L=1 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l96 lab=ntail}
C {devices/lab_pin.sym} 380 700 0 0 {name=l97 lab=nbias}
C {devices/lab_pin.sym} 420 730 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l99 lab=vss}
T {W: 16 units, about 128 uA, start-up slew into 80 pF within the 1.7 us before the first bit} 440 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MBN_PD L=0.18 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l100 lab=vbn_out}
C {devices/lab_pin.sym} 680 700 0 0 {name=l101 lab=en_b}
C {devices/lab_pin.sym} 720 730 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l103 lab=vss}
T {W: pulls 80 pF of nMOS gates to vss within 0.1 us} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 550 0 0 {name=RFBN L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l104 lab=vbn_out}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l105 lab=vbn_fb}
C {devices/lab_pin.sym} 980 550 0 0 {name=l106 lab=vss}
T {L: 0.5 kohm feedback link, the only path to the gate of MBN_INN, for the stability testbench} 1030 540 0 0 0.2 0.2 {}
T {vbn level stage: replica, tap and a slow OTA, vbn_t = tap + replica Vgs} 1300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MBN_REP L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l108 lab=vbn_tg}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l109 lab=vbn_rs}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l110 lab=vbn_rs}
T {W/L: the TIA nMOS at 1/27 of its width and near its current density, body on source as there, so vbn_out sits one TIA Vgs above the tap at every corner} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MBN_RSNK L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l111 lab=vbn_rs}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l112 lab=nbias}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l114 lab=vss}
T {W/L: one mirror unit, 8 uA} 1340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MBN_DEN L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l116 lab=en_b}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l117 lab=vbn_top}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l118 lab=vdd}
T {L: 0.18, opens the divider in power-down} 1340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 830 0 0 {name=RDT L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l119 lab=vbn_top}
C {devices/lab_pin.sym} 1300 860 0 0 {name=l120 lab=vbn_ref}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l121 lab=vss}
T {L: 0.45 of the divider, the tap follows 0.55 of vdd; 1.8 uA in all} 1330 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 960 0 0 {name=RDP L=550 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l122 lab=vbn_ref}
C {devices/lab_pin.sym} 1300 990 0 0 {name=l123 lab=vbn_in}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l124 lab=vss}
T {L: 0.55 of the divider, to the trim pin, which moves the tap by 0.45 of its own change} 1330 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 400 0 0 {name=MBT_MD L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l134 lab=tmirror}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l135 lab=tmirror}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l136 lab=vdd}
T {W/L: small mirror at 2 uA a side, lvt for reach near vdd} 1940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MBT_MO L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l138 lab=tmirror}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l139 lab=vbn_t}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l140 lab=vdd}
T {W/L: matches MBT_MD} 2240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 550 0 0 {name=MBT_INP L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l141 lab=tmirror}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l142 lab=vbn_ref}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l143 lab=ttail}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l144 lab=vss}
T {W/L: lvt keeps the tail saturated with 0.9 V in at ss, -40 C} 1940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 550 0 0 {name=MBT_INN L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l145 lab=vbn_t}
C {devices/lab_pin.sym} 2180 550 0 0 {name=l146 lab=vbn_rs}
C {devices/lab_pin.sym} 2220 580 0 0 {name=l147 lab=ttail}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l148 lab=vss}
T {W/L: matches MBT_INP} 2240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MBT_TAIL L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l149 lab=ttail}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l150 lab=nbias}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l152 lab=vss}
T {W: half a unit, 4 uA} 1940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CBT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l153 lab=vbn_t}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l154 lab=vss}
T {MF: about 2 pF, the dominant pole, so vbn_t is static against the calibration step and the loop through the replica has no second pole near crossover} 2230 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=MBT_PD L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 820 0 0 {name=l155 lab=vbn_t}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l156 lab=en_b}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l158 lab=vss}
T {W: minimum, holds vbn_t at vss when off} 2240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2500 550 0 0 {name=RFBT L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 520 0 0 {name=l159 lab=vbn_t}
C {devices/lab_pin.sym} 2500 580 0 0 {name=l160 lab=vbn_tg}
C {devices/lab_pin.sym} 2480 550 0 0 {name=l161 lab=vss}
T {L: 0.5 kohm link, the only path to the replica gate, for the stability testbench} 2530 540 0 0 0.2 0.2 {}
