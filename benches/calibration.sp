Bukira calibration: IIP3 before and after the search, and the open sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/mixer.spice
.include ../spice/core.spice
.include ../spice/clockgen.spice
.include ../build/netlist/dac.spice
.include ../build/netlist/bias_buffer.spice
.include ../spice/detector.spice
.include ../spice/bukira_logic_cosim.spice
.include ../spice/bukira.spice
.model bukira_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bukira_cal.vvp"]
.include mixer_equivalent.spice

.param vdd=1.8
.param vbn_pin=1.60
.option reltol=1e-4

* Sequence: restore at code 32 and two-tone test, then calibrate and two-tone
* test again, then test mode with code_in stepped once a frame. Frame 0 starts
* 1.7 us after the first clock edge that follows enable, frames take 2.3 us.
.param t_restore=0.22u
.param t_calibrate=5.52u
.param t_test=25.02u
.param t_frames={25.1u + 1.7u}
.param t_frame=2.3u
.param n_near=17
.param n_coarse=8
.param tstop={t_frames + (n_near + n_coarse)*t_frame}

* two tones at 3 and 4 MHz, -25 dBm each from the 100 ohm RF source
.param ptone=-25
.param vtone={sqrt(800*1e-3*10^(ptone/10))}

* supply, clock and control
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_s clk 50
ven enable_s 0 pwl(0 0 {t_restore} 0 {t_restore + 1n} {vdd} 5u {vdd} {5u + 1n} 0
+ {t_calibrate} 0 {t_calibrate + 1n} {vdd} 24.5u {vdd} {24.5u + 1n} 0 {t_test} 0 {t_test + 1n} {vdd})
ren enable_s enable 50
vm1 mode1 0 pwl(0 0 24.6u 0 {24.6u + 1n} {vdd})
vm0 mode0 0 pwl(0 {vdd} 5.1u {vdd} {5.1u + 1n} 0)
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn 10k

* the code found by the search, held for the sweep
bcode code_now 0 v=(v(code5) > 0.9 ? 32 : 0) + (v(code4) > 0.9 ? 16 : 0) + (v(code3) > 0.9 ? 8 : 0)
+ + (v(code2) > 0.9 ? 4 : 0) + (v(code1) > 0.9 ? 2 : 0) + (v(code0) > 0.9 ? 1 : 0)
vhold hold 0 pwl(0 0 23u 0 {23u + 1n} 1 24.4u 1 {24.4u + 1n} 0)
shold code_now found_v hold 0 bench_switch
cfound found_v 0 1n
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
bfound found 0 v=floor(v(found_v) + 0.5)

* code_in: 32 for restore; in test mode every code within 8 of the found one,
* then every eighth code, each presented half a frame ahead of its frame
bframe frame 0 v=max(0, floor((time - t_frames + 0.5*t_frame)/t_frame))
bsweep sweep 0 v=(time < t_test) ? 32 : ((v(frame) < n_near) ? max(0, min(63, v(found) - 8 + v(frame))) : 8*(v(frame) - n_near))
bci5 ci5 0 v={vdd}*(floor(v(sweep)/32) - 2*floor(v(sweep)/64))
bci4 ci4 0 v={vdd}*(floor(v(sweep)/16) - 2*floor(v(sweep)/32))
bci3 ci3 0 v={vdd}*(floor(v(sweep)/8) - 2*floor(v(sweep)/16))
bci2 ci2 0 v={vdd}*(floor(v(sweep)/4) - 2*floor(v(sweep)/8))
bci1 ci1 0 v={vdd}*(floor(v(sweep)/2) - 2*floor(v(sweep)/4))
bci0 ci0 0 v={vdd}*(v(sweep) - 2*floor(v(sweep)/2))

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
xeqi tone bbip bbin twotone_on mixer_equivalent
xeqq tone bbqp bbqn twotone_on mixer_equivalent
vtwotone twotone_on 0 pwl(0 0 2.5u 0 {2.5u + 1n} 1 5u 1 {5u + 1n} 0 21.8u 0 {21.8u + 1n} 1 24.5u 1 {24.5u + 1n} 0)

* phasors at 2, 3, 4 and 5 MHz of the I and Q outputs
bdi di 0 v=v(outip)-v(outin)
bdq dq 0 v=v(outqp)-v(outqn)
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

* highest mixer switch gate against the baseband DC
bgate gate_above 0 v=max(max(max(v(xdut.xcore.xmixer.g1p), v(xdut.xcore.xmixer.g1n)), max(v(xdut.xcore.xmixer.g2p), v(xdut.xcore.xmixer.g2n))),
+ max(max(v(xdut.xcore.xmixer.g3p), v(xdut.xcore.xmixer.g3n)), max(v(xdut.xcore.xmixer.g4p), v(xdut.xcore.xmixer.g4n)))) - v(cm)

.save v(c2i) v(s2i) v(c3i) v(s3i) v(c4i) v(s4i) v(c5i) v(s5i)
+ v(c2q) v(s2q) v(c3q) v(s3q) v(c4q) v(s4q) v(c5q) v(s5q)
+ v(cm) v(gate_above) v(sweep) v(found) v(done) v(xdut.cmp) v(xdut.vbp) v(xdut.vbp_dac) v(xdut.vbn_buf) v(vbn)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.csparam ptone={ptone}
.csparam t_frames={t_frames}
.csparam t_frame={t_frame}
.csparam t_calibrate={t_calibrate}
.csparam n_frames={n_near + n_coarse}
.tran 2n {tstop} 0 2n

.control
set num_threads=1
run

* IIP3 from the two-tone windows, I and Q, referred to the RF port
let window_start = vector(2)
let window_start[0] = 4u
let window_start[1] = 23.4u
let iip3 = vector(2)
let w = 0
while w lt 2
  let ta = window_start[w]
  let tb = ta + 1u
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
    let intermod = (sqrt(c2^2 + s2^2) + sqrt(c5^2 + s5^2))/2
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
let t_bit = t_calibrate + 0.08u + 1.7u
let bit = 5
while bit ge 0
  let ts = t_bit + 0.6u
  meas tran vbp_now find v(xdut.vbp) at=$&ts
  meas tran vbp_end find v(xdut.vbp) at=$&t_bit
  let tf = t_bit + 2.25u
  meas tran vbp_final find v(xdut.vbp) at=$&tf
  meas tran vdac_now find v(xdut.vbp_dac) at=$&ts
  meas tran vbn_now find v(xdut.vbn_buf) at=$&ts
  meas tran vbn_pin find v(vbn) at=$&ts
  let vbp_error_mv = 1000*(vbp_now - vdac_now)
  let vbn_error_mv = 1000*(vbn_now - vbn_pin)
  echo "bit $&bit: vbp step $&vbp_end to $&vbp_final V, vbp error $&vbp_error_mv mV, vbn error $&vbn_error_mv mV"
  let t_bit = t_bit + 2.3u
  let bit = bit - 1
end

* switch gates during calibration, which must stay below the baseband DC
let tg1 = t_calibrate + 0.5u
let tg2 = t_calibrate + 15.9u
meas tran gate_above_max max v(gate_above) from=$&tg1 to=$&tg2
let switch_gate_above_baseband_mv = 1000*gate_above_max
print switch_gate_above_baseband_mv

* open sweep: direct common-mode shift on the four nodes beside the detector
let found_code = 0
meas tran found_code find v(found) at=24u
let codes = vector(n_frames)
let shifts = vector(n_frames)
let frame = 0
while frame lt n_frames
  let tf = t_frames + frame*t_frame
  let tc = tf + 1u
  meas tran code_f find v(sweep) at=$&tc
  let total = 0
  let k = 0
  while k lt 8
    let ts = tf + (6 + 2*k)*100n + 50n
    let tn = ts + 100n
    meas tran cm_step find v(cm) at=$&ts
    meas tran cm_nostep find v(cm) at=$&tn
    let total = total + cm_nostep - cm_step
    let k = k + 1
  end
  let td = tf + 22*100n + 90n
  meas tran decision find v(xdut.cmp) at=$&td
  let shift_uv = 1e6*total/8
  let decided = decision gt 0.9
  echo "sweep: code $&code_f direct shift $&shift_uv uV, detector $&decided"
  let codes[frame] = code_f
  let shifts[frame] = shift_uv
  let frame = frame + 1
end

* best code of the sweep: the nearer side of the sign change of the shift
let best = -1
let best_size = 1e9
let frame = 0
while frame lt n_frames - 1
  let next = frame + 1
  if codes[next] = codes[frame] + 1
    if shifts[frame]*shifts[next] le 0
      if abs(shifts[frame]) lt abs(shifts[next])
        let candidate = codes[frame]
        let size = abs(shifts[frame])
      else
        let candidate = codes[next]
        let size = abs(shifts[next])
      end
      if size lt best_size
        let best = candidate
        let best_size = size
      end
    end
  end
  let frame = frame + 1
end
if best lt 0
  echo "sweep: no sign change of the shift between neighbouring codes"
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
