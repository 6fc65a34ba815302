* stability: loop gain of the integrator OTA loop and of both bias buffers, Middlebrook double injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias_buffer.spice
.include ../build/netlist/det_reference.spice
.include ../build/netlist/det_ota.spice
.include ../build/netlist/det_integrator.spice
.include ../build/netlist/det_strongarm.spice
.param vdd=1.8

Vsup vdd 0 {vdd}
Ven en 0 {vdd}
Vlow low 0 0

* Buffers: the feedback resistor inside bias_buffer is the only path to the
* inverting gate, so a current source across it injects a series voltage
* (R times the current) and one into the output node injects a current.
Vvbp vbp_in 0 0.50
Vvbn vbn_pin 0 0.10

* TIA gate load: four gates an output, Cc to a 220 ohm input node, reached through the short or Rc.
* The pMOS gates of the TIA are 800/1 um with 29 pF of Cc, the nMOS gates 216/1 um with 20 pF.
.subckt gate_load drive rshort=100 cc=20p cgate=1.4p
Rshort drive gate {rshort}
Rc drive gate 20k
Cgate gate input {cgate}
Cc gate input {cc}
Rin input mid 220
Vmid mid 0 0.9
.ends

* one buffer pair for each load (short of 100 ohm, short of 300 ohm, released),
* each with its own vbn source resistor so the loops do not couple
Rvbn_s1 vbn_pin vbn_in_s1 10k
Xbuf_s1 vbp_in vbp_s1 vbn_in_s1 vbn_s1 en vdd 0 bias_buffer
Xload_vbp_s1a vbp_s1 gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_s1b vbp_s1 gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_s1c vbp_s1 gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_s1d vbp_s1 gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbn_s1a vbn_s1 gate_load rshort=100
Xload_vbn_s1b vbn_s1 gate_load rshort=100
Xload_vbn_s1c vbn_s1 gate_load rshort=100
Xload_vbn_s1d vbn_s1 gate_load rshort=100
Rvbn_s3 vbn_pin vbn_in_s3 10k
Xbuf_s3 vbp_in vbp_s3 vbn_in_s3 vbn_s3 en vdd 0 bias_buffer
Xload_vbp_s3a vbp_s3 gate_load rshort=300 cc=29p cgate=4.8p
Xload_vbp_s3b vbp_s3 gate_load rshort=300 cc=29p cgate=4.8p
Xload_vbp_s3c vbp_s3 gate_load rshort=300 cc=29p cgate=4.8p
Xload_vbp_s3d vbp_s3 gate_load rshort=300 cc=29p cgate=4.8p
Xload_vbn_s3a vbn_s3 gate_load rshort=300
Xload_vbn_s3b vbn_s3 gate_load rshort=300
Xload_vbn_s3c vbn_s3 gate_load rshort=300
Xload_vbn_s3d vbn_s3 gate_load rshort=300
Rvbn_r vbn_pin vbn_in_r 10k
Xbuf_r vbp_in vbp_r vbn_in_r vbn_r en vdd 0 bias_buffer
Xload_vbp_ra vbp_r gate_load rshort=1e12 cc=29p cgate=4.8p
Xload_vbp_rb vbp_r gate_load rshort=1e12 cc=29p cgate=4.8p
Xload_vbp_rc vbp_r gate_load rshort=1e12 cc=29p cgate=4.8p
Xload_vbp_rd vbp_r gate_load rshort=1e12 cc=29p cgate=4.8p
Xload_vbn_ra vbn_r gate_load rshort=1e12
Xload_vbn_rb vbn_r gate_load rshort=1e12
Xload_vbn_rc vbn_r gate_load rshort=1e12
Xload_vbn_rd vbn_r gate_load rshort=1e12

* a fourth pair for the level stage of the vbn buffer, loaded as s1, since its
* loop feeds the vbn loop and the two would couple under simultaneous injection
Rvbn_l vbn_pin vbn_in_l 10k
Xbuf_l vbp_in vbp_l vbn_in_l vbn_l en vdd 0 bias_buffer
Xload_vbp_la vbp_l gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_lb vbp_l gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_lc vbp_l gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbp_ld vbp_l gate_load rshort=100 cc=29p cgate=4.8p
Xload_vbn_la vbn_l gate_load rshort=100
Xload_vbn_lb vbn_l gate_load rshort=100
Xload_vbn_lc vbn_l gate_load rshort=100
Xload_vbn_ld vbn_l gate_load rshort=100

* gates of the RF-pin hold's replica, channel fully on
Crep_vbp_s1 vbp_s1 0 1.7p
Crep_vbp_s3 vbp_s3 0 1.7p
Crep_vbp_r vbp_r 0 1.7p
Crep_vbn_s1 vbn_s1 0 0.46p
Crep_vbn_s3 vbn_s3 0 0.46p
Crep_vbn_r vbn_r 0 0.46p

* injection sources, switched on one set at a time
Ir1 0 xbuf_s1.vbp_fb ac 0
Iv1 vbp_s1 xbuf_s1.vbp_fb ac 0
Ii1 0 vbp_s1 ac 0
Ir2 0 xbuf_s1.vbn_fb ac 0
Iv2 vbn_s1 xbuf_s1.vbn_fb ac 0
Ii2 0 vbn_s1 ac 0
Ir3 0 xbuf_s3.vbp_fb ac 0
Iv3 vbp_s3 xbuf_s3.vbp_fb ac 0
Ii3 0 vbp_s3 ac 0
Ir4 0 xbuf_s3.vbn_fb ac 0
Iv4 vbn_s3 xbuf_s3.vbn_fb ac 0
Ii4 0 vbn_s3 ac 0
Ir5 0 xbuf_r.vbp_fb ac 0
Iv5 vbp_r xbuf_r.vbp_fb ac 0
Ii5 0 vbp_r ac 0
Ir6 0 xbuf_r.vbn_fb ac 0
Iv6 vbn_r xbuf_r.vbn_fb ac 0
Ii6 0 vbn_r ac 0
* level stage of the vbn buffer, across its replica-gate link
Ir7 0 xbuf_l.vbn_tg ac 0
Iv7 xbuf_l.vbn_t xbuf_l.vbn_tg ac 0
Ii7 0 xbuf_l.vbn_t ac 0

* Integrator in its integrating phase (az low), plates on the summing node
* (sum high) and off it (sum low). The loop is broken between CAZ and the
* OTA input by a series source. Inductors give the auto-zero operating point
* and are open at the frequencies of interest. Each loop has its own
* reference, since vref reaches both OTA inputs.
Vcm cm 0 0.8
Xref_high vref_high en vdd 0 det_reference
Xint_high bb_high1 bb_high2 bb_high3 bb_high4 vref_high ninv_high out_high low vdd en vdd 0 det_integrator
Xota_high vref_high amp_in_high out_high en vdd 0 det_ota
Xcmp_high cm out_high low en cmp_high vdd 0 det_strongarm
Vz_high amp_in_high ninv_high dc 0 ac 0
Iz_high 0 amp_in_high ac 0
Lbias_high out_high amp_in_high 1e12
Lsum_high xint_high.sg vref_high 1e12
Rbb_high1 bbdc bb_high1 220
Cbb_high1 bb_high1 0 9p
Rbb_high2 bbdc bb_high2 220
Cbb_high2 bb_high2 0 9p
Rbb_high3 bbdc bb_high3 220
Cbb_high3 bb_high3 0 9p
Rbb_high4 bbdc bb_high4 220
Cbb_high4 bb_high4 0 9p
Xref_low vref_low en vdd 0 det_reference
Xint_low bb_low1 bb_low2 bb_low3 bb_low4 vref_low ninv_low out_low low low en vdd 0 det_integrator
Xota_low vref_low amp_in_low out_low en vdd 0 det_ota
Xcmp_low cm out_low low en cmp_low vdd 0 det_strongarm
Vz_low amp_in_low ninv_low dc 0 ac 0
Iz_low 0 amp_in_low ac 0
Lbias_low out_low amp_in_low 1e12
Lsum_low xint_low.sg vref_low 1e12
Rbb_low1 bbdc bb_low1 220
Cbb_low1 bb_low1 0 9p
Rbb_low2 bbdc bb_low2 220
Cbb_low2 bb_low2 0 9p
Rbb_low3 bbdc bb_low3 220
Cbb_low3 bb_low3 0 9p
Rbb_low4 bbdc bb_low4 220
Cbb_low4 bb_low4 0 9p
Vbbdc bbdc 0 0.9

* The hold latch of each integrator is cleared by the first az pulse, which an
* operating point never sees. Left alone it rests half-way and leaves the CF
* switch half off (az_i near 0.6 to 0.8 V), which adds a pole to the loop. A
* 1 kohm resistor on hold picks the cleared state and carries no current there.
Rhold_high xint_high.hold 0 1k
Rhold_low xint_low.hold 0 1k

.control
set num_threads=1

* run 1: feedback resistor values
alter @ir1[acmag] = 1
alter @ir2[acmag] = 1
alter @ir3[acmag] = 1
alter @ir4[acmag] = 1
alter @ir5[acmag] = 1
alter @ir6[acmag] = 1
alter @ir7[acmag] = 1
ac dec 20 1k 10g

* run 2: voltage injection
alter @ir1[acmag] = 0
alter @ir2[acmag] = 0
alter @ir3[acmag] = 0
alter @ir4[acmag] = 0
alter @ir5[acmag] = 0
alter @ir6[acmag] = 0
alter @ir7[acmag] = 0
alter @iv1[acmag] = 1
alter @iv2[acmag] = 1
alter @iv3[acmag] = 1
alter @iv4[acmag] = 1
alter @iv5[acmag] = 1
alter @iv6[acmag] = 1
alter @iv7[acmag] = 1
alter @vz_high[acmag] = 1
alter @vz_low[acmag] = 1
ac dec 20 1k 10g

* run 3: current injection
alter @iv1[acmag] = 0
alter @iv2[acmag] = 0
alter @iv3[acmag] = 0
alter @iv4[acmag] = 0
alter @iv5[acmag] = 0
alter @iv6[acmag] = 0
alter @iv7[acmag] = 0
alter @ii1[acmag] = 1
alter @ii2[acmag] = 1
alter @ii3[acmag] = 1
alter @ii4[acmag] = 1
alter @ii5[acmag] = 1
alter @ii6[acmag] = 1
alter @ii7[acmag] = 1
alter @vz_high[acmag] = 0
alter @vz_low[acmag] = 0
alter @iz_high[acmag] = 1
alter @iz_low[acmag] = 1
ac dec 20 1k 10g

* buffers: T = (Tv Ti - 1)/(Tv + Ti + 2), phase margin at the last unity crossing
let r1 = real(ac1.v(xbuf_s1.vbp_fb)[0] - ac1.v(vbp_s1)[0])
let tv1 = -ac2.v(vbp_s1)/(ac2.v(vbp_s1) + r1)
let ix1 = (v(vbp_s1) - v(xbuf_s1.vbp_fb))/r1
let ti1 = (1 - ix1)/ix1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tmag1 = abs(t1)
let tph1 = 180/pi*cph(t1)
meas ac fc1 when tmag1=1 fall=last
meas ac phc1 find tph1 at=fc1
let pm_vbp_s1 = 180 + phc1
let dcgain_vbp_s1 = tmag1[0]
let r2 = real(ac1.v(xbuf_s1.vbn_fb)[0] - ac1.v(vbn_s1)[0])
let tv2 = -ac2.v(vbn_s1)/(ac2.v(vbn_s1) + r2)
let ix2 = (v(vbn_s1) - v(xbuf_s1.vbn_fb))/r2
let ti2 = (1 - ix2)/ix2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tmag2 = abs(t2)
let tph2 = 180/pi*cph(t2)
meas ac fc2 when tmag2=1 fall=last
meas ac phc2 find tph2 at=fc2
let pm_vbn_s1 = 180 + phc2
let dcgain_vbn_s1 = tmag2[0]
let r3 = real(ac1.v(xbuf_s3.vbp_fb)[0] - ac1.v(vbp_s3)[0])
let tv3 = -ac2.v(vbp_s3)/(ac2.v(vbp_s3) + r3)
let ix3 = (v(vbp_s3) - v(xbuf_s3.vbp_fb))/r3
let ti3 = (1 - ix3)/ix3
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tmag3 = abs(t3)
let tph3 = 180/pi*cph(t3)
meas ac fc3 when tmag3=1 fall=last
meas ac phc3 find tph3 at=fc3
let pm_vbp_s3 = 180 + phc3
let dcgain_vbp_s3 = tmag3[0]
let r4 = real(ac1.v(xbuf_s3.vbn_fb)[0] - ac1.v(vbn_s3)[0])
let tv4 = -ac2.v(vbn_s3)/(ac2.v(vbn_s3) + r4)
let ix4 = (v(vbn_s3) - v(xbuf_s3.vbn_fb))/r4
let ti4 = (1 - ix4)/ix4
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let tmag4 = abs(t4)
let tph4 = 180/pi*cph(t4)
meas ac fc4 when tmag4=1 fall=last
meas ac phc4 find tph4 at=fc4
let pm_vbn_s3 = 180 + phc4
let dcgain_vbn_s3 = tmag4[0]
let r5 = real(ac1.v(xbuf_r.vbp_fb)[0] - ac1.v(vbp_r)[0])
let tv5 = -ac2.v(vbp_r)/(ac2.v(vbp_r) + r5)
let ix5 = (v(vbp_r) - v(xbuf_r.vbp_fb))/r5
let ti5 = (1 - ix5)/ix5
let t5 = (tv5*ti5 - 1)/(tv5 + ti5 + 2)
let tmag5 = abs(t5)
let tph5 = 180/pi*cph(t5)
meas ac fc5 when tmag5=1 fall=last
meas ac phc5 find tph5 at=fc5
let pm_vbp_r = 180 + phc5
let dcgain_vbp_r = tmag5[0]
let r6 = real(ac1.v(xbuf_r.vbn_fb)[0] - ac1.v(vbn_r)[0])
let tv6 = -ac2.v(vbn_r)/(ac2.v(vbn_r) + r6)
let ix6 = (v(vbn_r) - v(xbuf_r.vbn_fb))/r6
let ti6 = (1 - ix6)/ix6
let t6 = (tv6*ti6 - 1)/(tv6 + ti6 + 2)
let tmag6 = abs(t6)
let tph6 = 180/pi*cph(t6)
meas ac fc6 when tmag6=1 fall=last
meas ac phc6 find tph6 at=fc6
let pm_vbn_r = 180 + phc6
let dcgain_vbn_r = tmag6[0]
let r7 = real(ac1.v(xbuf_l.vbn_tg)[0] - ac1.v(xbuf_l.vbn_t)[0])
let tv7 = -ac2.v(xbuf_l.vbn_t)/(ac2.v(xbuf_l.vbn_t) + r7)
let ix7 = (v(xbuf_l.vbn_t) - v(xbuf_l.vbn_tg))/r7
let ti7 = (1 - ix7)/ix7
let t7 = (tv7*ti7 - 1)/(tv7 + ti7 + 2)
let tmag7 = abs(t7)
let tph7 = 180/pi*cph(t7)
meas ac fc7 when tmag7=1 fall=last
meas ac phc7 find tph7 at=fc7
let pm_vbn_level = 180 + phc7
let dcgain_vbn_level = tmag7[0]

* integrator: Tv from the series source, Ti from the injected current
let tv_high = -ac2.v(ninv_high)/ac2.v(amp_in_high)
let ti_high = i(vz_high)/(1 - i(vz_high))
let t_high = (tv_high*ti_high - 1)/(tv_high + ti_high + 2)
let tmag_high = abs(t_high)
let tph_high = 180/pi*cph(t_high)
meas ac fc_high when tmag_high=1 fall=last
meas ac phc_high find tph_high at=fc_high
let pm_int_sum_high = 180 + phc_high
let dcgain_int_sum_high = tmag_high[0]
let tv_low = -ac2.v(ninv_low)/ac2.v(amp_in_low)
let ti_low = i(vz_low)/(1 - i(vz_low))
let t_low = (tv_low*ti_low - 1)/(tv_low + ti_low + 2)
let tmag_low = abs(t_low)
let tph_low = 180/pi*cph(t_low)
meas ac fc_low when tmag_low=1 fall=last
meas ac phc_low find tph_low at=fc_low
let pm_int_sum_low = 180 + phc_low
let dcgain_int_sum_low = tmag_low[0]

print dcgain_vbp_s1 dcgain_vbn_s1 dcgain_vbn_level dcgain_int_sum_high dcgain_int_sum_low
print pm_vbp_s1 pm_vbp_s3 pm_vbp_r pm_vbn_s1 pm_vbn_s3 pm_vbn_r pm_vbn_level pm_int_sum_high pm_int_sum_low
let integrator_pm_deg = pm_int_sum_high
if pm_int_sum_low lt integrator_pm_deg
  let integrator_pm_deg = pm_int_sum_low
end
let vbp_buffer_pm_deg = pm_vbp_s1
if pm_vbp_s3 lt vbp_buffer_pm_deg
  let vbp_buffer_pm_deg = pm_vbp_s3
end
if pm_vbp_r lt vbp_buffer_pm_deg
  let vbp_buffer_pm_deg = pm_vbp_r
end
let vbn_buffer_pm_deg = pm_vbn_s1
if pm_vbn_s3 lt vbn_buffer_pm_deg
  let vbn_buffer_pm_deg = pm_vbn_s3
end
if pm_vbn_r lt vbn_buffer_pm_deg
  let vbn_buffer_pm_deg = pm_vbn_r
end
if pm_vbn_level lt vbn_buffer_pm_deg
  let vbn_buffer_pm_deg = pm_vbn_level
end
print integrator_pm_deg vbp_buffer_pm_deg vbn_buffer_pm_deg
.endc
.end
