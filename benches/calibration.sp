Bukira calibration: IIP3 before and after the search, and the open sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/mixer.spice
.include ../build/netlist/mixer_bias.spice
.include ../spice/core.spice
.include ../spice/clockgen.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/bias_buffer.spice
.include ../spice/detector.spice
.include ../spice/bukira_logic_cosim.spice
.include ../spice/bukira.spice
.model bukira_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bukira_cal.vvp"]
.include mixer_equivalent.spice
.include mixer_corner.spice

.param vdd=1.8
.param vbn_pin=0.10

* Sequence: restore at code 32 and two-tone test, then calibrate and two-tone
* test again, then external test mode (mode 3: the on-chip injector off) with a
* balanced step from the bench and code_in set once a frame. Frame 0 starts
* 1.7 us after the first clock edge that follows enable, frames take 2.3 us.
* The sweep walks from the found code towards the sign change of the shift, one
* code a frame, and ends as soon as the change is bracketed or after n_walk
* frames (an error of more than 5 LSB is then printed as a flagged lower
* bound); the control section stops the run at the end of each frame's step
* cycles to set the next code.
* Each two-tone window is 2 us long with a Hann weight. After calibration it
* starts 2.5 us after done: the pMOS gate bias settles through Rc and Cc
* (0.58 us) after the shorts open, and near the g2 zero the intermodulation
* follows it. Before calibration, at code 32 far from the zero, it starts 1 us
* after done (0.3 dB from settled). A plain 1 us window moved the IIP3 by up
* to 3.5 dB when shifted by 0.1 us; the Hann window holds it to 0.1 dB (tones
* and products fall on its bins, 0.5 MHz apart).
.param t_restore=0.22u
.param t_window=2u
.param t_window1=3.4u
.param t_off1={t_window1 + t_window + 0.1u}
.param t_calibrate={t_off1 + 0.52u}
.param t_window2={t_calibrate + 18.5u}
.param t_off2={t_window2 + t_window + 0.1u}
.param t_test={t_off2 + 0.52u}
* frames start 1.7 us after the first 10 MHz clock edge that follows enable
.param t_cal_edge={ceil(t_calibrate/100n)*100n}
.param t_frames={ceil(t_test/100n)*100n + 1.7u}
.param t_frame=2.3u
.param n_walk=6
.param tstop={t_frames + n_walk*t_frame}

* balanced step from the bench: the injector's design current at tt (about
* 49 mV a node at the zero, 63 mV above Vdsat on the compressed nMOS), equal
* and opposite into the two nodes of each pair, so it carries no common mode
.param istep=200u

* two tones at 3 and 4 MHz, -25 dBm each from the 100 ohm RF source
.param ptone=-25
.param vtone={sqrt(800*1e-3*10^(ptone/10))}

* supply, clock and control
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_s clk 50
ven enable_s 0 pwl(0 0 {t_restore} 0 {t_restore + 1n} {vdd} {t_off1} {vdd} {t_off1 + 1n} 0
+ {t_calibrate} 0 {t_calibrate + 1n} {vdd} {t_off2} {vdd} {t_off2 + 1n} 0 {t_test} 0 {t_test + 1n} {vdd})
ren enable_s enable 50
vm1 mode1 0 pwl(0 0 {t_off2 + 0.1u} 0 {t_off2 + 0.1u + 1n} {vdd})
vm0 mode0 0 pwl(0 {vdd} {t_off1 + 0.1u} {vdd} {t_off1 + 0.1u + 1n} 0 {t_off2 + 0.1u} 0 {t_off2 + 0.1u + 1n} {vdd})
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn 10k

* code_in: 32 for restore, then set by the control section for each frame
vsweep sweep 0 dc 32
bci5 ci5 0 v={vdd}*(floor(v(sweep)/32) - 2*floor(v(sweep)/64))
bci4 ci4 0 v={vdd}*(floor(v(sweep)/16) - 2*floor(v(sweep)/32))
bci3 ci3 0 v={vdd}*(floor(v(sweep)/8) - 2*floor(v(sweep)/16))
bci2 ci2 0 v={vdd}*(floor(v(sweep)/4) - 2*floor(v(sweep)/8))
bci1 ci1 0 v={vdd}*(floor(v(sweep)/2) - 2*floor(v(sweep)/4))
bci0 ci0 0 v={vdd}*(v(sweep) - 2*floor(v(sweep)/2))

* The bench's step follows the chip's steering, which still runs in mode 3:
* +istep into the p node and out of the n node with src_p and snk_n high,
* the opposite with both low, none in between; only in mode 3 with det_en high.
bstepon step_on 0 v=(v(mode1)/{vdd})*(v(mode0)/{vdd})*(v(xdut.det_en)/{vdd})
bsteer steer 0 v=v(step_on)*(v(xdut.src_p) + v(xdut.snk_n) - {vdd})/{vdd}
bsip 0 bbip i={istep}*v(steer)
bsin bbin 0 i={istep}*v(steer)
bsqp 0 bbqp i={istep}*v(steer)
bsqn bbqn 0 i={istep}*v(steer)

* The bench holds the mixer off: the two-tone test drives the TIAs through
* the mixer's LTI equivalent alone, and with no LO the switch gates would rest
* at the return level (about 1.5 V once mix_on is high) and partly conduct.
* The logic's buffer drives mix_on high only after done.
rmixoff xdut.mix_on 0 1
* The clock generator is held off the same way. With lo_en high and no 2fLO
* its divider runs free at its own frequency behind phases held low, which
* figures nothing here and multiplied the bench's CPU time.
rlooff xdut.lo_en 0 1

* quiet 2fLO and RF port
rlop lo2p 0 50
rlon lo2n 0 50
rrfp rfp_a 0 50
rrfn rfn_a 0 50
cblkp rfp_a rfp 1n
cblkn rfn_a rfn 1n
.ic v(rfp)=0 v(rfn)=0

xdut rfp rfn lo2p lo2n clk enable vbn mode1 mode0 ci5 ci4 ci3 ci2 ci1 ci0
+ outip outin outqp outqn done code5 code4 code3 code2 code1 code0
+ bbip bbin bbqp bbqn vdd 0 bukira
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* two-tone source through the mixer's LTI equivalent, reaching the baseband
* nodes through bench switches that are closed only in the two-tone windows
btone tone 0 v=vtone*(sin(2*pi*3e6*time) + sin(2*pi*4e6*time))
* The equivalent's values are set at this corner by the control section.
.param eq_gn=3.455m
.param eq_req=130.9
.param eq_ceq=8.13p
xeqi tone bbip bbin twotone_on mixer_equivalent gn={eq_gn} req={eq_req} ceq={eq_ceq} csh={csh_kit}
xeqq tone bbqp bbqn twotone_on mixer_equivalent gn={eq_gn} req={eq_req} ceq={eq_ceq} csh={csh_kit}
vtwotone twotone_on 0 pwl(0 0 2.5u 0 {2.5u + 1n} 1 {t_off1} 1 {t_off1 + 1n} 0
+ {t_calibrate + 16.3u} 0 {t_calibrate + 16.3u + 1n} 1 {t_off2} 1 {t_off2 + 1n} 0)

* Hann-weighted phasors at 2, 3, 4 and 5 MHz of the I and Q outputs
bhann hann 0 v=((time > {t_window1}) && (time < {t_window1 + t_window})) ? (1 - cos(2*pi*(time - {t_window1})/{t_window})) :
+ (((time > {t_window2}) && (time < {t_window2 + t_window})) ? (1 - cos(2*pi*(time - {t_window2})/{t_window})) : 0)
bdi di 0 v=(v(outip)-v(outin))*v(hann)
bdq dq 0 v=(v(outqp)-v(outqn))*v(hann)
bi2c c2i 0 v=v(di)*cos(2*pi*2e6*time)
bi2s s2i 0 v=v(di)*sin(2*pi*2e6*time)
bi3c c3i 0 v=v(di)*cos(2*pi*3e6*time)
bi3s s3i 0 v=v(di)*sin(2*pi*3e6*time)
bi4c c4i 0 v=v(di)*cos(2*pi*4e6*time)
bi4s s4i 0 v=v(di)*sin(2*pi*4e6*time)
bi5c c5i 0 v=v(di)*cos(2*pi*5e6*time)
bi5s s5i 0 v=v(di)*sin(2*pi*5e6*time)
bq2c c2q 0 v=v(dq)*cos(2*pi*2e6*time)
bq2s s2q 0 v=v(dq)*sin(2*pi*2e6*time)
bq3c c3q 0 v=v(dq)*cos(2*pi*3e6*time)
bq3s s3q 0 v=v(dq)*sin(2*pi*3e6*time)
bq4c c4q 0 v=v(dq)*cos(2*pi*4e6*time)
bq4s s4q 0 v=v(dq)*sin(2*pi*4e6*time)
bq5c c5q 0 v=v(dq)*cos(2*pi*5e6*time)
bq5s s5q 0 v=v(dq)*sin(2*pi*5e6*time)

* summed baseband common mode
bcm cm 0 v=(v(bbip)+v(bbin)+v(bbqp)+v(bbqn))/4

* mixer switch gates against the baseband DC
* The gates are inside the drawn core, whose extracted node names differ from
* the schematic's. With the phases held low each gate sits at ret through its
* bias resistor, so ret stands in for the highest gate.
bgate gate_above 0 v=v(xdut.ret) - v(cm)

.save v(c2i) v(s2i) v(c3i) v(s3i) v(c4i) v(s4i) v(c5i) v(s5i)
+ v(c2q) v(s2q) v(c3q) v(s3q) v(c4q) v(s4q) v(c5q) v(s5q)
+ v(cm) v(gate_above) v(sweep) v(steer) v(done) v(xdut.cmp) v(xdut.vbp) v(xdut.vbp_dac) v(xdut.vbn_buf) v(xdut.xbuffers.vbn_rs) v(xdut.xbuffers.vbn_ref)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.sum) v(xdut.xdetector.out_signal) v(xdut.xdetector.out_replica)

.csparam ptone={ptone}
.csparam t_frames={t_frames}
.csparam t_frame={t_frame}
.csparam t_calibrate={t_calibrate}
.csparam t_cal_edge={t_cal_edge}
.csparam t_window={t_window}
.csparam t_window1={t_window1}
.csparam t_window2={t_window2}
.csparam t_off2={t_off2}
.csparam n_walk={n_walk}
* Steps of at most 10 ns and reltol 2e-3. At the nominal sample at tt,
* against 2 ns and 1e-3, they took 32% less CPU and moved the IIP3 before and
* after calibration by 0.01 and 0.06 dB and the direct shift by up to 75 uV
* (of 400 uV a code), which shifted the sweep's best code by one where the
* shift lies half a code either side of its zero. KLU is the faster solver at
* this size (no .noise here). ngspice tightens trtol from 7 to 1 for the
* whole circuit when XSPICE devices are present; xtrtol in the control
* section keeps the usual 7.
.options klu reltol=2e-3
.tran 2n {tstop} 0 10n

.control
set num_threads=1
set xtrtol=7

* mixer equivalent at this corner, from an ideal-switch run of one baseband
* node under two loads, before the first analysis
let equivalent = vector(3)
let window = vector(2)
let rload = vector(2)
let fif = 5e6
let flo = 1e9
let duty = duty_tt
let rsw = rsw_tt
if tox_lv gt 4.2e-9
  let duty = duty_ss
  let rsw = rsw_ss
end
if tox_lv lt 4.1e-9
  let duty = duty_ff
  let rsw = rsw_ff
end
let rlow = 0.5/(2*4.4e-3)
let rhigh = 2/(2*4.4e-3)
let rload[0] = rlow
let rload[1] = rhigh
let frf = flo + fif
let ton = duty/flo - 2p
let delay1 = (1 - duty/2)/flo - 1p
let delay3 = (0.5 - duty/2)/flo - 1p
let period = 1/flo
let window[0] = 20n
let window[1] = 20n + 1/fif
let tstop = window[1]
circbyline mixer equivalent at the corner
circbyline .model ideal_switch sw vt=0.5 vh=0 ron=$&rsw roff=1e9
circbyline vp1 p1 0 pulse(0 1 $&delay1 2p 2p $&ton $&period)
circbyline vp3 p3 0 pulse(0 1 $&delay3 2p 2p $&ton $&period)
circbyline bsp srcp 0 v=0.05*cos(2*pi*$&frf*time)
circbyline bsn srcn 0 v=-0.05*cos(2*pi*$&frf*time)
circbyline rlp srcp rflp 50
circbyline rln srcn rfln 50
circbyline rhp srcp rfhp 50
circbyline rhn srcn rfhn 50
circbyline s1l rflp low p1 0 ideal_switch
circbyline s6l rfln low p3 0 ideal_switch
circbyline s1h rfhp high p1 0 ideal_switch
circbyline s6h rfhn high p3 0 ideal_switch
circbyline cl low 0 $&csh_kit
circbyline ch high 0 $&csh_kit
circbyline rl low 0 $&rlow
circbyline rh high 0 $&rhigh
circbyline blc blc 0 v=v(low)*cos(2*pi*$&fif*time)
circbyline bls bls 0 v=v(low)*sin(2*pi*$&fif*time)
circbyline bhc bhc 0 v=v(high)*cos(2*pi*$&fif*time)
circbyline bhs bhs 0 v=v(high)*sin(2*pi*$&fif*time)
circbyline .options reltol=1e-5 abstol=1e-12 vntol=1e-8
circbyline .tran 5p $&tstop 0 5p
circbyline .save v(blc) v(bls) v(bhc) v(bhs)
circbyline .end
run
let t1 = window[0]
let t2 = window[1]
meas tran blc_i integ v(blc) from=$&t1 to=$&t2
meas tran bls_i integ v(bls) from=$&t1 to=$&t2
meas tran bhc_i integ v(bhc) from=$&t1 to=$&t2
meas tran bhs_i integ v(bhs) from=$&t1 to=$&t2
let scale = 4/(t2 - t1)
let vbb_low = scale*(blc_i - j(bls_i))
let vbb_high = scale*(bhc_i - j(bhs_i))
let iload_low = vbb_low/(2*rload[0])
let iload_high = vbb_high/(2*rload[1])
let zeq = (vbb_low - vbb_high)/(iload_high - iload_low)
let heq_c = (vbb_low + zeq*iload_low)/0.1
let equivalent[0] = mag(heq_c/zeq)
let equivalent[1] = 0.5/real(1/zeq)
let equivalent[2] = 2*imag(1/zeq)/(2*pi/(t2 - t1))
destroy all
remcirc
let eq_gn = equivalent[0]
let eq_req = equivalent[1]
let eq_ceq = equivalent[2]
alterparam eq_gn = $&eq_gn
alterparam eq_req = $&eq_req
alterparam eq_ceq = $&eq_ceq
reset
print eq_gn eq_req eq_ceq
* run to the end of the search, read the found code and set it for frame 0
let t_found = t_off2 - 0.05u
stop when time > $&t_found
run
delete all
let found_code = 0
let bit = 0
foreach node code0 code1 code2 code3 code4 code5
  meas tran level find v($node) at=$&t_found
  if level gt 0.9
    let found_code = found_code + 2^bit
  end
  let bit = bit + 1
end
alter vsweep dc = $&found_code

* IIP3 from the two-tone windows, I and Q, referred to the RF port
let window_start = vector(2)
let window_start[0] = t_window1
let window_start[1] = t_window2
let iip3 = vector(2)
let w = 0
while w lt 2
  let ta = window_start[w]
  let tb = ta + t_window
  let worst = 1000
  foreach channel i q
    meas tran c2 integ v(c2$channel) from=$&ta to=$&tb
    meas tran s2 integ v(s2$channel) from=$&ta to=$&tb
    meas tran c3 integ v(c3$channel) from=$&ta to=$&tb
    meas tran s3 integ v(s3$channel) from=$&ta to=$&tb
    meas tran c4 integ v(c4$channel) from=$&ta to=$&tb
    meas tran s4 integ v(s4$channel) from=$&ta to=$&tb
    meas tran c5 integ v(c5$channel) from=$&ta to=$&tb
    meas tran s5 integ v(s5$channel) from=$&ta to=$&tb
    let fundamental = (sqrt(c3^2 + s3^2) + sqrt(c4^2 + s4^2))/2
    * the larger IM3 product, so that a lopsided pair is not averaged away
    let intermod = sqrt(c2^2 + s2^2)
    let upper = sqrt(c5^2 + s5^2)
    if upper gt intermod
      let intermod = upper
    end
    let point = ptone + 10*log10(fundamental/intermod)
    if point lt worst
      let worst = point
    end
  end
  let iip3[w] = worst
  let w = w + 1
end
let iip3_before_dbm = iip3[0]
let iip3_dbm = iip3[1]

* bias error at the start of each bit's step window
let t_bit = t_cal_edge + 1.7u
let bit = 5
while bit ge 0
  let ts = t_bit + 0.6u
  meas tran vbp_now find v(xdut.vbp) at=$&ts
  meas tran vbp_end find v(xdut.vbp) at=$&t_bit
  let tf = t_bit + 2.25u
  meas tran vbp_final find v(xdut.vbp) at=$&tf
  meas tran vdac_now find v(xdut.vbp_dac) at=$&ts
  meas tran vbn_replica find v(xdut.xbuffers.vbn_rs) at=$&ts
  meas tran vbn_tap find v(xdut.xbuffers.vbn_ref) at=$&ts
  let vbp_error_mv = 1000*(vbp_now - vdac_now)
  let vbn_error_mv = 1000*(vbn_replica - vbn_tap)
  echo "bit $&bit: vbp step $&vbp_end to $&vbp_final V, vbp error $&vbp_error_mv mV, vbn error $&vbn_error_mv mV"
  * the on-chip step's own shift in this frame, beside the decision
  let total = 0
  let k = 0
  while k lt 8
    let ts1 = t_bit + (6 + 2*k)*100n + 75n
    let ts2 = ts1 + 20n
    let tn1 = ts1 + 100n
    let tn2 = ts2 + 100n
    meas tran cm_step avg v(cm) from=$&ts1 to=$&ts2
    meas tran cm_nostep avg v(cm) from=$&tn1 to=$&tn2
    let total = total + cm_nostep - cm_step
    let k = k + 1
  end
  let search_shift_uv = 1e6*total/8
  let td = t_bit + 22*100n + 90n
  meas tran decision find v(xdut.cmp) at=$&td
  let decided = decision gt 0.9
  echo "search frame: bit $&bit on-chip step shift $&search_shift_uv uV, detector $&decided"
  let t_bit = t_bit + 2.3u
  let bit = bit - 1
end

* switch gates during calibration, which must stay below the baseband DC
let tg1 = t_calibrate + 0.5u
let tg2 = t_calibrate + 15.9u
meas tran gate_above_max max v(gate_above) from=$&tg1 to=$&tg2
let switch_gate_above_baseband_mv = 1000*gate_above_max
print switch_gate_above_baseband_mv

* open sweep: walk from the found code, one frame a code, reading the direct
* common-mode shift on the four nodes beside the detector's decision
let codes = vector(n_walk)
let shifts = vector(n_walk)
let visited = 0
let direction = 0
let code_now = found_code
let best = -1
let bracketed = 0
let frame = 0
while frame lt n_walk
  let tf = t_frames + frame*t_frame
  let t_pause = tf + 2.245u
  stop when time > $&t_pause
  resume
  delete all
  let total = 0
  let k = 0
  while k lt 8
    * mean over 75 to 95 ns of each clock: settled after the steering edge and
    * before the detector's plate switches kick the nodes at its end
    let ts1 = tf + (6 + 2*k)*100n + 75n
    let ts2 = ts1 + 20n
    let tn1 = ts1 + 100n
    let tn2 = ts2 + 100n
    meas tran cm_step avg v(cm) from=$&ts1 to=$&ts2
    meas tran cm_nostep avg v(cm) from=$&tn1 to=$&tn2
    let total = total + cm_nostep - cm_step
    let k = k + 1
  end
  let shift_uv = 1e6*total/8

  * detector error terms: the shift read at the plate switches' edges, and
  * the integrator's own difference at its start and before the compare
  let t_first = tf + 6*100n
  meas tran sum_edge when v(xdut.sum)=0.9 rise=1 from=$&t_first
  let sampled = 0
  let k = 0
  while k lt 8
    let ta = sum_edge + k*200n - 1n
    let tb = ta + 100n
    meas tran cm_a find v(cm) at=$&ta
    meas tran cm_b find v(cm) at=$&tb
    let sampled = sampled + cm_b - cm_a
    let k = k + 1
  end
  let sampled_uv = 1e6*sampled/8
  let ti1 = t_first - 5n
  let ti2 = tf + 22*100n + 40n
  meas tran signal_start find v(xdut.xdetector.out_signal) at=$&ti1
  meas tran replica_start find v(xdut.xdetector.out_replica) at=$&ti1
  meas tran signal_end find v(xdut.xdetector.out_signal) at=$&ti2
  meas tran replica_end find v(xdut.xdetector.out_replica) at=$&ti2
  let difference_start_mv = 1000*(replica_start - signal_start)
  let difference_end_mv = 1000*(replica_end - signal_end)
  let sum_delay_ns = 1e9*(sum_edge - t_first)
  echo "detector terms: code $&code_now first sum edge at $&sum_delay_ns ns, shift at the switch edges $&sampled_uv uV, integrator difference $&difference_start_mv mV at start, $&difference_end_mv mV before compare"
  let codes[frame] = code_now
  let shifts[frame] = shift_uv
  let visited = frame + 1
  * a positive shift (lower common mode with the step) lies below the zero
  if frame = 0
    if shift_uv gt 0
      let direction = 1
    else
      let direction = -1
    end
  else
    let before = frame - 1
    if shifts[before]*shifts[frame] le 0
      if abs(shifts[before]) lt abs(shifts[frame])
        let best = codes[before]
      else
        let best = codes[frame]
      end
      let bracketed = 1
    end
  end
  if bracketed = 1
    break
  end
  let code_now = code_now + direction
  if code_now lt 0
    break
  end
  if code_now gt 63
    break
  end
  alter vsweep dc = $&code_now
  let frame = frame + 1
end
* the detector decides in the compare clock, after the pause of its frame
let t_last = t_frames + visited*t_frame + 50n
stop when time > $&t_last
resume
delete all
let frame = 0
while frame lt visited
  let td = t_frames + frame*t_frame + 22*100n + 90n
  meas tran decision find v(xdut.cmp) at=$&td
  let decided = decision gt 0.9
  let code_f = codes[frame]
  let shift_uv = shifts[frame]
  echo "sweep: code $&code_f direct shift $&shift_uv uV, detector $&decided"
  let frame = frame + 1
end
if bracketed = 0
  * no sign change within the walk: the error is at least the codes walked
  let best = codes[visited - 1] + direction
  echo "flag: no sign change of the shift within $&visited codes of the found code; code_error_lsb is a lower bound"
end
let code_error_lsb = abs(found_code - best)
if found_code = 0
  echo "flag: the search ended at code 0"
end
if found_code = 63
  echo "flag: the search ended at code 63"
end
print found_code best
print iip3_before_dbm
print iip3_dbm
print code_error_lsb
.endc
.end
