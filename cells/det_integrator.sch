v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor integrator around det_ota: four sampling capacitors, feedback and auto-zero capacitors, switches and control gating} -400 -760 0 0 0.35 0.35 {}
T {Auto-zero stores the OTA offset on CAZ and empties CF. The plates track vref while sum is low and
move to the summing node while sum is high, so each cycle adds Cs x (V_nostep - V_step) a node.} -400 -720 0 0 0.25 0.25 {}

C {devices/iopin.sym} -380 -600 0 0 {name=p1 lab=in0}
C {devices/iopin.sym} -380 -570 0 0 {name=p2 lab=in1}
C {devices/iopin.sym} -380 -540 0 0 {name=p3 lab=in2}
C {devices/iopin.sym} -380 -510 0 0 {name=p4 lab=in3}
C {devices/iopin.sym} -380 -480 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -380 -450 0 0 {name=p6 lab=ninv}
C {devices/iopin.sym} -380 -420 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -380 -390 0 0 {name=p8 lab=az}
C {devices/ipin.sym} -380 -360 0 0 {name=p9 lab=sum}
C {devices/ipin.sym} -380 -330 0 0 {name=p10 lab=en}
C {devices/iopin.sym} -380 -300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -380 -270 0 0 {name=p12 lab=vss}

T {sampling capacitors and plate switches} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -550 0 0 {name=CS[3:0] W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l1 lab=plate[3:0]}
C {devices/lab_pin.sym} 0 -520 0 0 {name=l2 lab=in3,in2,in1,in0}
T {W, L: 1 pF, six times CF, a gain of 24 over four nodes, bottom plate on the baseband node} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -550 0 0 {name=SREF[3:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l3 lab=plate[3:0]}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l4 lab=sum_b}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l6 lab=vss}
T {W: 1.5 kohm, 1.5 ns with Cs, low enough that the +-30 mV steps settle symmetrically.
lvt: with the standard device a 0.7 V node and a 1.62 V gate left it nearly off at ss_cold} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -420 0 0 {name=SSUM[3:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l7 lab=plate[3:0]}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l8 lab=sum_i}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l9 lab=sg}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l10 lab=vss}
T {W: as SREF, lvt as SREF} 240 -430 0 0 0.2 0.2 {}

T {feedback and auto-zero} 600 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -550 0 0 {name=CF W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -580 0 0 {name=l11 lab=sg}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l12 lab=fb}
T {W, L: 167 fF, keeps 2 mV a cycle at a node within the output swing} 630 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=CAZ W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l13 lab=ninv}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l14 lab=sg}
T {W, L: 2 pF, ten times the OTA input, little loss of loop gain} 630 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -420 0 0 {name=CSG W=27.2 L=27.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l35 lab=sg}
C {devices/lab_pin.sym} 900 -390 0 0 {name=l36 lab=vss}
T {W, L: 1.5 pF on the summing node. It caps the feedback factor while the plates are off the node,
so the loop keeps 60 degrees there. Returned to vss: a return to vref closes a positive loop
through the OTA's + input} 930 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=SAZ1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l16 lab=az_i}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l17 lab=ninv}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l18 lab=vss}
T {W: minimum, low charge onto CAZ; lvt as SREF} 640 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -180 0 0 {name=SAZ2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l19 lab=sg}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l20 lab=az_i}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l21 lab=vref}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l22 lab=vss}
T {W: minimum, low charge into the summing node. lvt: the standard device
left the summing node 4 mV off vref after auto-zero at ss_cold} 640 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -60 0 0 {name=SF2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l23 lab=fb}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l24 lab=az_i}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=vref}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l26 lab=vss}
T {W: minimum, empties CF during auto-zero; lvt as SAZ2} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=SF1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=fb}
C {devices/lab_pin.sym} 580 60 0 0 {name=l28 lab=az_b}
C {devices/lab_pin.sym} 620 90 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 620 60 0 0 {name=l30 lab=vss}
T {W: CF to the output, a gate pair because the output swings 0.4 to 1.2 V} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 0 0 {name=SF1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 580 180 0 0 {name=l32 lab=az_i}
C {devices/lab_pin.sym} 620 210 0 0 {name=l33 lab=fb}
C {devices/lab_pin.sym} 620 180 0 0 {name=l34 lab=vdd}
T {W: pMOS half of the CF switch, lvt for the top of the swing} 640 170 0 0 0.2 0.2 {}

T {control gating, nothing switches while en is low} 0 -200 0 0 0.3 0.3 {}
T {Auto-zero is held from power-down until the first az pulse (hold latch), so the floating
nodes follow vref up at enable and the first auto-zero dumps no charge onto vref} 0 140 0 0 0.2 0.2 {}
T {L: 0.18 on every gate below, one device of each stage is off in power-down} 0 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MNS_P1 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l41 lab=sum}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l42 lab=sum_b}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -60 0 0 {name=MNS_P2 L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l46 lab=sum_b}
C {devices/lab_pin.sym} 170 -60 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNS_N1 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l48 lab=sum_b}
C {devices/lab_pin.sym} -20 60 0 0 {name=l49 lab=sum}
C {devices/lab_pin.sym} 20 90 0 0 {name=l50 lab=sum_mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 60 0 0 {name=MNS_N2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 30 0 0 {name=l52 lab=sum_mid}
C {devices/lab_pin.sym} 130 60 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 170 90 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 170 60 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MIS_P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l57 lab=sum_b}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l58 lab=sum_i}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MIS_N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l60 lab=sum_i}
C {devices/lab_pin.sym} 280 60 0 0 {name=l61 lab=sum_b}
C {devices/lab_pin.sym} 320 90 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 320 60 0 0 {name=l63 lab=vss}
T {W: drives four switch gates in 1 ns} 340 -70 0 0 0.2 0.2 {}

T {hold latch: set while en is low, cleared by az} -200 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MEI_P L=0.18 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -220 500 0 0 {name=l201 lab=en}
C {devices/lab_pin.sym} -180 530 0 0 {name=l202 lab=en_n}
C {devices/lab_pin.sym} -180 500 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 620 0 0 {name=MEI_N L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 590 0 0 {name=l204 lab=en_n}
C {devices/lab_pin.sym} -220 620 0 0 {name=l205 lab=en}
C {devices/lab_pin.sym} -180 650 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} -180 620 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MH1_P1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l211 lab=az}
C {devices/lab_pin.sym} 20 530 0 0 {name=l212 lab=hold_mid1}
C {devices/lab_pin.sym} 20 500 0 0 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MH1_P2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l214 lab=hold_mid1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l215 lab=hold_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l216 lab=hold}
C {devices/lab_pin.sym} 20 600 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MH1_N1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l218 lab=hold}
C {devices/lab_pin.sym} -20 720 0 0 {name=l219 lab=az}
C {devices/lab_pin.sym} 20 750 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 720 0 0 {name=MH1_N2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 690 0 0 {name=l222 lab=hold}
C {devices/lab_pin.sym} 130 720 0 0 {name=l223 lab=hold_b}
C {devices/lab_pin.sym} 170 750 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 170 720 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MH2_P1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l231 lab=en_n}
C {devices/lab_pin.sym} 320 530 0 0 {name=l232 lab=hold_mid2}
C {devices/lab_pin.sym} 320 500 0 0 {name=l233 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MH2_P2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l234 lab=hold_mid2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l235 lab=hold}
C {devices/lab_pin.sym} 320 630 0 0 {name=l236 lab=hold_b}
C {devices/lab_pin.sym} 320 600 0 0 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=MH2_N1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l238 lab=hold_b}
C {devices/lab_pin.sym} 280 720 0 0 {name=l239 lab=en_n}
C {devices/lab_pin.sym} 320 750 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 320 720 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 720 0 0 {name=MH2_N2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 690 0 0 {name=l242 lab=hold_b}
C {devices/lab_pin.sym} 430 720 0 0 {name=l243 lab=hold}
C {devices/lab_pin.sym} 470 750 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 470 720 0 0 {name=l245 lab=vss}
T {az_i = az or hold} -200 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MNA_P1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l251 lab=az}
C {devices/lab_pin.sym} 20 930 0 0 {name=l252 lab=az_mid}
C {devices/lab_pin.sym} 20 900 0 0 {name=l253 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MNA_P2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l254 lab=az_mid}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l255 lab=hold}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l256 lab=az_nor}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l257 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNA_N1 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l258 lab=az_nor}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l259 lab=az}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1120 0 0 {name=MNA_N2 L=0.18 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1090 0 0 {name=l262 lab=az_nor}
C {devices/lab_pin.sym} 130 1120 0 0 {name=l263 lab=hold}
C {devices/lab_pin.sym} 170 1150 0 0 {name=l264 lab=vss}
C {devices/lab_pin.sym} 170 1120 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MIZ_P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l271 lab=az_nor}
C {devices/lab_pin.sym} 320 930 0 0 {name=l272 lab=az_i}
C {devices/lab_pin.sym} 320 900 0 0 {name=l273 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MIZ_N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 990 0 0 {name=l274 lab=az_i}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l275 lab=az_nor}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MIA_P L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l281 lab=az_i}
C {devices/lab_pin.sym} 520 930 0 0 {name=l282 lab=az_b}
C {devices/lab_pin.sym} 520 900 0 0 {name=l283 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=MIA_N L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 990 0 0 {name=l284 lab=az_b}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l285 lab=az_i}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l287 lab=vss}
