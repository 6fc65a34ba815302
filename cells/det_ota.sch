v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA for the detector integrator, pMOS input near 0.8 V, single-ended output} -400 -760 0 0 0.35 0.35 {}

C {devices/ipin.sym} -380 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -380 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -380 -540 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -380 -510 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -380 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -380 -450 0 0 {name=p6 lab=vss}

T {enable inverter} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MINV_P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=MINV_N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -420 -80 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l8 lab=vss}
T {L: 0.18, one side off in power-down} -360 -210 0 0 0.2 0.2 {}

T {bias: 10 uA reference and cascode gate voltages} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MEN L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l12 lab=rtop}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l13 lab=vdd}
T {L: 0.18, off in power-down} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -480 0 0 {name=RREF L=110 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l14 lab=rtop}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l15 lab=vbn1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l16 lab=vss}
T {L: about 110 kohm, 10 uA reference} 30 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MB_N1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l17 lab=vbn1}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l18 lab=vbn1}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l20 lab=vss}
T {W/L: unit of the sink mirrors} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MB_OFFN L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l21 lab=vbn1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l22 lab=en_b}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l24 lab=vss}
T {W: minimum, grounds vbn1 when off} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MB_N2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l25 lab=vbp1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l26 lab=vbn1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l28 lab=vss}
T {W/L: 1:1 copy of the reference into the pMOS diode} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB_P1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l30 lab=vbp1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l31 lab=vbp1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l32 lab=vdd}
T {W/L: unit of the 1:24 tail mirror} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MB_OFFP L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 150 0 0 {name=l35 lab=vbp1}
C {devices/lab_pin.sym} 20 120 0 0 {name=l36 lab=vdd}
T {W: minimum, lifts vbp1 to vdd when off} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MB_P2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l38 lab=vbp1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l39 lab=vbn2}
C {devices/lab_pin.sym} 20 240 0 0 {name=l40 lab=vdd}
T {W/L: 10 uA into the nMOS cascode diode} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MB_N3 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l41 lab=vbn2}
C {devices/lab_pin.sym} -20 360 0 0 {name=l42 lab=vbn2}
C {devices/lab_pin.sym} 20 390 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 360 0 0 {name=l44 lab=vss}
T {W/L: narrow, adds about one Vdsat for the sinks below the cascodes} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MB_N4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l45 lab=vbp2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l46 lab=vbn1}
C {devices/lab_pin.sym} 20 510 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l48 lab=vss}
T {W/L: 10 uA into the pMOS cascode diode} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MB_P3 L=1 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=vbp2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vbp2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {W/L: narrow, adds about one Vdsat for the load mirror} 40 590 0 0 0.2 0.2 {}

T {input pair and tail} 500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=M0 L=1 W=96 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l61 lab=vbp1}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l62 lab=ptail}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l63 lab=vdd}
T {W: 24 units, 200 uA tail, sets the integrator settling} 540 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 0 {name=M1 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l64 lab=ptail}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l65 lab=inp}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l66 lab=fold1}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l67 lab=vdd}
T {W/L: about 1 mS at 100 uA, for 10 ns closed-loop settling at a feedback factor of 1/27} 540 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -450 0 0 {name=M2 L=0.5 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l68 lab=ptail}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l69 lab=inn}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l70 lab=fold2}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l71 lab=vdd}
T {W/L: matches M1} 840 -460 0 0 0.2 0.2 {}

T {folded cascode branches} 500 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M7 L=1 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l73 lab=mirror}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l74 lab=cas1}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l75 lab=vdd}
T {W/L: 50 uA load, L=1 for output resistance} 540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M8 L=1 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l77 lab=mirror}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l78 lab=cas2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l79 lab=vdd}
T {W/L: matches M7} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=M9 L=0.5 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l80 lab=cas1}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l81 lab=vbp2}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l82 lab=mirror}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l83 lab=vdd}
T {W/L: low-voltage cascode, wide for a small Vdsat} 540 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=M10 L=0.5 W=20 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l84 lab=cas2}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l85 lab=vbp2}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l87 lab=vdd}
T {W/L: matches M9} 840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M5 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l88 lab=mirror}
C {devices/lab_pin.sym} 480 60 0 0 {name=l89 lab=vbn2}
C {devices/lab_pin.sym} 520 90 0 0 {name=l90 lab=fold1}
C {devices/lab_pin.sym} 520 60 0 0 {name=l91 lab=vss}
T {W/L: nMOS cascode at 50 uA} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M6 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l92 lab=out}
C {devices/lab_pin.sym} 780 60 0 0 {name=l93 lab=vbn2}
C {devices/lab_pin.sym} 820 90 0 0 {name=l94 lab=fold2}
C {devices/lab_pin.sym} 820 60 0 0 {name=l95 lab=vss}
T {W/L: matches M5} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M3 L=1 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l96 lab=fold1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l97 lab=vbn1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l99 lab=vss}
T {W: 16 units, 150 uA sink} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M4 L=1 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l100 lab=fold2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l101 lab=vbn1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l103 lab=vss}
T {W: matches M3} 840 190 0 0 0.2 0.2 {}
