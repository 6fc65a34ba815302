v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-bias return} 0 0 0 0 0.4 0.4 {}
T {ret is bbcm plus 0.3 V while receiving and vss otherwise. 2.9 uA flows into the baseband nodes while receiving, none in calibration.} 0 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 120 0 0 {name=RA1 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l81 lab=bbip}
C {devices/lab_pin.sym} 0 150 0 0 {name=l82 lab=bbcm}
C {devices/lab_pin.sym} -20 120 0 0 {name=l83 lab=vss}
T {L: 25 kohm, so the return network settles within the first 0.7 us of reception} 20 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 120 0 0 {name=RA2 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 90 0 0 {name=l84 lab=bbin}
C {devices/lab_pin.sym} 300 150 0 0 {name=l85 lab=bbcm}
C {devices/lab_pin.sym} 280 120 0 0 {name=l86 lab=vss}
T {L: as RA1} 320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 120 0 0 {name=RA3 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 90 0 0 {name=l87 lab=bbqp}
C {devices/lab_pin.sym} 600 150 0 0 {name=l88 lab=bbcm}
C {devices/lab_pin.sym} 580 120 0 0 {name=l89 lab=vss}
T {L: as RA1} 620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 120 0 0 {name=RA4 L=22.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 90 0 0 {name=l90 lab=bbqn}
C {devices/lab_pin.sym} 900 150 0 0 {name=l91 lab=bbcm}
C {devices/lab_pin.sym} 880 120 0 0 {name=l92 lab=vss}
T {L: as RA1} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 120 0 0 {name=CBODY model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l93 lab=bbcm}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l94 lab=vss}
T {W: 2 pF, quiets the well against the junction swing} 1220 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RX L=29.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l95 lab=bbcm}
C {devices/lab_pin.sym} 0 350 0 0 {name=l96 lab=shift}
C {devices/lab_pin.sym} -20 320 0 0 {name=l97 lab=vss}
T {L: 33 kohm, with RY sets a 0.4 V shift, of which gate charge pumping takes about 0.1 V} 20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 320 0 0 {name=RY L=22.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l98 lab=shift_top}
C {devices/lab_pin.sym} 300 350 0 0 {name=l99 lab=shift}
C {devices/lab_pin.sym} 280 320 0 0 {name=l100 lab=vss}
T {L: 25 kohm, about 12 uA} 320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MRU L=0.18 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 580 320 0 0 {name=l102 lab=mix_b}
C {devices/lab_pin.sym} 620 350 0 0 {name=l103 lab=shift_top}
C {devices/lab_pin.sym} 620 320 0 0 {name=l104 lab=vdd}
T {W: small against 25 kohm} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MRP L=0.18 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l105 lab=shift}
C {devices/lab_pin.sym} 880 320 0 0 {name=l106 lab=mix_b}
C {devices/lab_pin.sym} 920 350 0 0 {name=l107 lab=ret}
C {devices/lab_pin.sym} 920 320 0 0 {name=l108 lab=vdd}
T {W: passes 1.5 V with about 1 kohm, so ret rises within 0.3 us} 940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MRD L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l109 lab=ret}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l110 lab=mix_b}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l112 lab=vss}
T {W: holds the gates at vss when off} 1240 360 0 0 0.2 0.2 {}
T {RF-pin hold} 0 450 0 0 0.4 0.4 {}
T {A quarter-size replica of one TIA branch, gates on vbn and vbp, sets rcm at the baseband DC. The pins sit there before the mixer starts, so no charge moves when the switches join them to the baseband.} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 570 0 0 {name=MQT L=0.18 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} -20 570 0 0 {name=l202 lab=hold_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l203 lab=qtop}
C {devices/lab_pin.sym} 20 570 0 0 {name=l204 lab=vdd}
T {W: 3 mV at 40 uA} 40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 570 0 0 {name=MQN L=1 W=54 nf=9 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 540 0 0 {name=l208 lab=qtop}
C {devices/lab_pin.sym} 580 570 0 0 {name=l209 lab=vbn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l210 lab=rcm}
C {devices/lab_pin.sym} 620 570 0 0 {name=l211 lab=rcm}
T {W: MN1 over four, drain on the supply so that it can charge the pins fast; without the quarter RLN rcm sits 2 to 5 mV above the baseband DC at the calibrated codes} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 570 0 0 {name=MQP L=1 W=200 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 540 0 0 {name=l212 lab=rcm}
C {devices/lab_pin.sym} 880 570 0 0 {name=l213 lab=vbp}
C {devices/lab_pin.sym} 920 600 0 0 {name=l214 lab=qdp}
C {devices/lab_pin.sym} 920 570 0 0 {name=l215 lab=rcm}
T {W: MP1 over four} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 570 0 0 {name=RQP L=42.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 540 0 0 {name=l216 lab=qdp}
C {devices/lab_pin.sym} 1200 600 0 0 {name=l217 lab=qbot}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l218 lab=vss}
T {L: four RLP} 1220 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 570 0 0 {name=MQB L=0.18 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l219 lab=qbot}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l220 lab=hold}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l222 lab=vss}
T {W: 3 mV at 40 uA} 1540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 570 0 0 {name=MHP L=0.35 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l223 lab=rcm}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l224 lab=hold_b}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l225 lab=rfp}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l226 lab=rcm}
T {lvt, body on its source in its own well: a regular pMOS with 1 V of Vsg, or any with its body on vdd, charged the pins in tens of us} 1840 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 570 0 0 {name=MHN L=0.35 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l227 lab=rcm}
C {devices/lab_pin.sym} 2080 570 0 0 {name=l228 lab=hold_b}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l229 lab=rfn}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l230 lab=rcm}
T {W: as MHP} 2140 610 0 0 0.2 0.2 {}
T {Local logic} 0 700 0 0 0.4 0.4 {}
T {All logic devices use L = 0.18 to keep power-down leakage low.} 0 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MLA1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} -20 820 0 0 {name=l142 lab=mix_on}
C {devices/lab_pin.sym} 20 850 0 0 {name=l143 lab=mix_b}
C {devices/lab_pin.sym} 20 820 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=MLA2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 820 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 220 850 0 0 {name=l147 lab=mix_b}
C {devices/lab_pin.sym} 220 820 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MLA3 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l149 lab=mix_b}
C {devices/lab_pin.sym} -20 920 0 0 {name=l150 lab=mix_on}
C {devices/lab_pin.sym} 20 950 0 0 {name=l151 lab=mix_mid}
C {devices/lab_pin.sym} 20 920 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MLA4 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l153 lab=mix_mid}
C {devices/lab_pin.sym} 180 920 0 0 {name=l154 lab=en}
C {devices/lab_pin.sym} 220 950 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 220 920 0 0 {name=l156 lab=vss}
T {W: NAND of mix_on and en} 240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 820 0 0 {name=MLB1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 790 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 580 820 0 0 {name=l158 lab=mix_on}
C {devices/lab_pin.sym} 620 850 0 0 {name=l159 lab=mix_n}
C {devices/lab_pin.sym} 620 820 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MLB2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 890 0 0 {name=l161 lab=mix_n}
C {devices/lab_pin.sym} 580 920 0 0 {name=l162 lab=mix_on}
C {devices/lab_pin.sym} 620 950 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 620 920 0 0 {name=l164 lab=vss}
T {W: minimum inverter} 640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 820 0 0 {name=MLC1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 790 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 880 820 0 0 {name=l166 lab=mix_n}
C {devices/lab_pin.sym} 920 850 0 0 {name=l167 lab=hold_b}
C {devices/lab_pin.sym} 920 820 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 820 0 0 {name=MLC2 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 790 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 1120 850 0 0 {name=l171 lab=hold_b}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 920 0 0 {name=MLC3 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 890 0 0 {name=l173 lab=hold_b}
C {devices/lab_pin.sym} 880 920 0 0 {name=l174 lab=mix_n}
C {devices/lab_pin.sym} 920 950 0 0 {name=l175 lab=hold_mid}
C {devices/lab_pin.sym} 920 920 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 920 0 0 {name=MLC4 L=0.18 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 890 0 0 {name=l177 lab=hold_mid}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l178 lab=en}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l180 lab=vss}
T {W: NAND of en and not mix_on} 1140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 820 0 0 {name=MLD1 L=0.18 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l182 lab=hold_b}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l183 lab=hold}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=MLD2 L=0.18 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 890 0 0 {name=l185 lab=hold}
C {devices/lab_pin.sym} 1380 920 0 0 {name=l186 lab=hold_b}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1420 920 0 0 {name=l188 lab=vss}
T {W: minimum inverter} 1440 960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=rfp}
C {devices/iopin.sym} -400 50 0 0 {name=p2 lab=rfn}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=bbip}
C {devices/iopin.sym} -400 150 0 0 {name=p4 lab=bbin}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=bbqp}
C {devices/iopin.sym} -400 250 0 0 {name=p6 lab=bbqn}
C {devices/iopin.sym} -400 300 0 0 {name=p7 lab=ret}
C {devices/iopin.sym} -400 350 0 0 {name=p8 lab=bbcm}
C {devices/ipin.sym} -400 400 0 0 {name=p9 lab=mix_on}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=en}
C {devices/iopin.sym} -400 500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 550 0 0 {name=p12 lab=vss}
C {devices/ipin.sym} -400 600 0 0 {name=p13 lab=vbn}
C {devices/ipin.sym} -400 650 0 0 {name=p14 lab=vbp}
