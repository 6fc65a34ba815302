v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit resistor-string DAC for the pMOS gate bias, out = 0.15 V + code x 10 mV} -400 -560 0 0 0.4 0.4 {}
T {String of 180 equal units: 15 below tap 0, 64 tap segments, 101 above the last tap,
so every tap is a ratio of vdd and the unit value drops out} -400 -520 0 0 0.25 0.25 {}

C {devices/ipin.sym} -380 -400 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -380 -370 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -380 -310 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -380 -280 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -380 -250 0 0 {name=p6 lab=code5}
C {devices/opin.sym} -380 -220 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -380 -190 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -380 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -380 -130 0 0 {name=p10 lab=vss}

T {string} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=RU[179:0] L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd,n[179:1]}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=n[179:0]}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {L: 738 ohm a unit, 13.5 uA through the string} 30 -310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MEN L=0.18 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l4 lab=n[0]}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l7 lab=vss}
T {W: about 0.1 kohm, 1.4 mV at tap 0} 40 -160 0 0 0.2 0.2 {}

T {select inverters} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP[5:0] L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=codeb[5:0]}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MIN[5:0] L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l12 lab=codeb[5:0]}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l15 lab=vss}
T {L: 0.18 to cut leakage in power-down} 40 -10 0 0 0.2 0.2 {}

T {switch tree, LSB first} 400 -440 0 0 0.3 0.3 {}
T {W, L: the tap carries no current, so 1 um at 0.18 um only sets a few ns of settling, lvt for overdrive at the top tap} 400 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MS0E[31:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l20 lab=n[77:15:2]}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 lab=codeb[0]}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l22 lab=s1[31:0]}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MS0O[31:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l24 lab=n[78:16:2]}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=code0}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l26 lab=s1[31:0]}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l27 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -180 0 0 {name=MS1E[15:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l30 lab=s1[30:0:2]}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l31 lab=codeb[1]}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l32 lab=s2[15:0]}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -180 0 0 {name=MS1O[15:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l34 lab=s1[31:1:2]}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l35 lab=code1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l36 lab=s2[15:0]}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l37 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MS2E[7:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l40 lab=s2[14:0:2]}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l41 lab=codeb[2]}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l42 lab=s3[7:0]}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=MS2O[7:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l44 lab=s2[15:1:2]}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l45 lab=code2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l46 lab=s3[7:0]}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l47 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MS3E[3:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l50 lab=s3[6:0:2]}
C {devices/lab_pin.sym} 380 60 0 0 {name=l51 lab=codeb[3]}
C {devices/lab_pin.sym} 420 90 0 0 {name=l52 lab=s4[3:0]}
C {devices/lab_pin.sym} 420 60 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MS3O[3:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l54 lab=s3[7:1:2]}
C {devices/lab_pin.sym} 580 60 0 0 {name=l55 lab=code3}
C {devices/lab_pin.sym} 620 90 0 0 {name=l56 lab=s4[3:0]}
C {devices/lab_pin.sym} 620 60 0 0 {name=l57 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 180 0 0 {name=MS4E[1:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l60 lab=s4[2:0:2]}
C {devices/lab_pin.sym} 380 180 0 0 {name=l61 lab=codeb[4]}
C {devices/lab_pin.sym} 420 210 0 0 {name=l62 lab=s5[1:0]}
C {devices/lab_pin.sym} 420 180 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 180 0 0 {name=MS4O[1:0] L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l64 lab=s4[3:1:2]}
C {devices/lab_pin.sym} 580 180 0 0 {name=l65 lab=code4}
C {devices/lab_pin.sym} 620 210 0 0 {name=l66 lab=s5[1:0]}
C {devices/lab_pin.sym} 620 180 0 0 {name=l67 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MS5E L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l70 lab=s5[0]}
C {devices/lab_pin.sym} 380 300 0 0 {name=l71 lab=codeb[5]}
C {devices/lab_pin.sym} 420 330 0 0 {name=l72 lab=out}
C {devices/lab_pin.sym} 420 300 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MS5O L=0.18 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l74 lab=s5[1]}
C {devices/lab_pin.sym} 580 300 0 0 {name=l75 lab=code5}
C {devices/lab_pin.sym} 620 330 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 620 300 0 0 {name=l77 lab=vss}
