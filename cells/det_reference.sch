v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.8 V reference for the integrators, 4/9 of vdd, off and discharged while en is low} -400 -560 0 0 0.35 0.35 {}

C {devices/opin.sym} -380 -400 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -380 -370 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=vss}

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

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MEN L=0.18 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l12 lab=top}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l13 lab=vdd}
T {W: about 0.1 kohm header, 4 mV drop at 40 uA, L=0.18 for power-down} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -280 0 0 {name=RTOP[4:0] L=20.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l14 lab=top,upper[3:0]}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l15 lab=upper[3:0],vref}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l16 lab=vss}
T {L: 5 kohm units, five above and four below, 40 uA, 11 kohm source for a 45 ns recovery after auto-zero} 30 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -160 0 0 {name=RBOT[3:0] L=20.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l17 lab=vref,lower[2:0]}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l18 lab=lower[2:0],vss}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 0 0 {name=CDEC W=44.5 L=44.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l20 lab=vref}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l21 lab=vss}
T {W, L: 4 pF, holds vref while eight plates switch onto it} 230 -170 0 0 0.2 0.2 {}
