Bukira receiver: wake-up, calibration and reception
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

.param vdd=1.8
.param flo=1e9
.param vbn_pin=0.10
.param ten=0.22u
* done rises at a fixed time after enable: 2 clocks of synchroniser, 15 of start,
* 6 frames of 23 and 4 of settling, at 10 MHz.
.param tdone={ten + 16.0u}
.param trx=1.2u
.param twin=200n
.param tstop={tdone + trx}
.param fif=5e6
.param frf={flo + fif}
* -40 dBm available from 100 ohm differential, 0 dBm for 2fLO
.param vrf={sqrt(8*100*1e-7)/2}
.param vlo={sqrt(8*100*1e-3)/2}

* supply, clock and control
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_s clk 50
ven enable_s 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren enable_s enable 50
vm1 mode1 0 0
vm0 mode0 0 0
vci5 ci5 0 0
vci4 ci4 0 0
vci3 ci3 0 0
vci2 ci2 0 0
vci1 ci1 0 0
vci0 ci0 0 0
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn 10k

* 2fLO, quiet until done
vlop lop_s 0 sin(0 {vlo} {2*flo} {tdone})
vlon lon_s 0 sin(0 {-vlo} {2*flo} {tdone})
rlop lop_s lo2p 50
rlon lon_s lo2n 50

* RF tone through 1 nF blocks that start discharged
vrfp rfp_s 0 sin(0 {vrf} {frf} {tdone})
vrfn rfn_s 0 sin(0 {-vrf} {frf} {tdone})
rrfp rfp_s rfp_a 50
rrfn rfn_s rfn_a 50
cblkp rfp_a rfp 1n
cblkn rfn_a rfn 1n
.ic v(rfp)=0 v(rfn)=0 v(rfp_a)=0 v(rfn_a)=0

xdut rfp rfn lo2p lo2n clk enable vbn mode1 mode0 ci5 ci4 ci3 ci2 ci1 ci0
+ outip outin outqp outqn done code5 code4 code3 code2 code1 code0
+ bbip bbin bbqp bbqn vdd 0 bukira

* loads
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* phasors for the figures
bcm cm 0 v=(v(outip)+v(outin)+v(outqp)+v(outqn))/4
bic ic 0 v=(v(outip)-v(outin))*cos(2*pi*fif*time)
bis is 0 v=(v(outip)-v(outin))*sin(2*pi*fif*time)
bqc qc 0 v=(v(outqp)-v(outqn))*cos(2*pi*fif*time)
bqs qs 0 v=(v(outqp)-v(outqn))*sin(2*pi*fif*time)
bvc vc 0 v=(v(rfp)-v(rfn))*cos(2*pi*frf*time)
bvs vs 0 v=(v(rfp)-v(rfn))*sin(2*pi*frf*time)
bjc jc 0 v=((v(rfp_s)-v(rfp_a))-(v(rfn_s)-v(rfn_a)))/100*cos(2*pi*frf*time)
bjs js 0 v=((v(rfp_s)-v(rfp_a))-(v(rfn_s)-v(rfn_a)))/100*sin(2*pi*frf*time)

.save v(cm) v(ic) v(is) v(qc) v(qs) v(vc) v(vs) v(jc) v(js) i(vdd) i(vvbn) v(done)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.csparam vdd_level={vdd}
.csparam flo_level={flo}
.csparam vbn_level={vbn_pin}
.csparam ten={ten}
.csparam tdone={tdone}
.csparam tstop={tstop}
.csparam twin={twin}
* Steps of at most 2 ns while calibrating; once the LO runs the clock edges
* set the steps. KLU is the faster solver for this size of circuit (there is
* no .noise here). ngspice tightens trtol from 7 to 1 for the whole circuit
* when XSPICE devices are present; xtrtol keeps the usual 7. In a 0.35 us
* receive run from restore mode that took 2.6 times less CPU and moved the
* gain by 0.01 dB and S11 by 0.11 dB. reltol 2e-3 against 1e-3 took 29% less
* CPU in a 0.4 us receive run at LO 1 GHz and moved the gain and S11 by 0.03 dB.
.options klu reltol=2e-3
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1
set xtrtol=7
run
let t2 = tstop
let t1 = tstop - twin

* common mode and gain in each window after done
let tw = tdone
while tw lt t2 - twin/2
  let tx = tw + twin
  meas tran cm_window avg v(cm) from=$&tw to=$&tx
  meas tran wi_c integ v(ic) from=$&tw to=$&tx
  meas tran wi_s integ v(is) from=$&tw to=$&tx
  meas tran wv_c integ v(vc) from=$&tw to=$&tx
  meas tran wv_s integ v(vs) from=$&tw to=$&tx
  let window_gain_db = 20*log10(sqrt(wi_c^2 + wi_s^2)/sqrt(wv_c^2 + wv_s^2))
  let window_us = 1e6*(tw - tdone)
  echo "window from done + $&window_us us: common mode $&cm_window V, I gain $&window_gain_db dB"
  let tw = tx
end

* receive window phasors
meas tran ic_i integ v(ic) from=$&t1 to=$&t2
meas tran is_i integ v(is) from=$&t1 to=$&t2
meas tran qc_i integ v(qc) from=$&t1 to=$&t2
meas tran qs_i integ v(qs) from=$&t1 to=$&t2
meas tran vc_i integ v(vc) from=$&t1 to=$&t2
meas tran vs_i integ v(vs) from=$&t1 to=$&t2
meas tran jc_i integ v(jc) from=$&t1 to=$&t2
meas tran js_i integ v(js) from=$&t1 to=$&t2
let vport = sqrt(vc_i^2 + vs_i^2)
let gain_i_db = 20*log10(sqrt(ic_i^2 + is_i^2)/vport)
let gain_q_db = 20*log10(sqrt(qc_i^2 + qs_i^2)/vport)
let gain_db = (gain_i_db + gain_q_db - abs(gain_i_db - gain_q_db))/2

* port impedance and S11 against 100 ohm differential
let jmag2 = jc_i^2 + js_i^2
let zr = (vc_i*jc_i + vs_i*js_i)/jmag2
let zx = (vs_i*jc_i - vc_i*js_i)/jmag2
let s11_db = 10*log10(((zr - 100)^2 + zx^2)/((zr + 100)^2 + zx^2))

* power while receiving
meas tran idd avg i(vdd) from=$&t1 to=$&t2
meas tran ivbn avg i(vvbn) from=$&t1 to=$&t2
let power_mw = -1000*(vdd_level*idd + vbn_level*ivbn)

* wake-up: done, and the output common mode within 10 mV of its final value
* The final value is the mean of the last window. A drift of more than 2 mV
* between the last two windows fails the figure rather than reading a
* settling time from a run too short for it.
let tb = t1 - twin
meas tran cm_b avg v(cm) from=$&tb to=$&t1
meas tran cm_final avg v(cm) from=$&t1 to=$&t2
let cm_drift_mv = 1000*(cm_final - cm_b)
let cm_error = abs(v(cm) - cm_final)
meas tran t_settled when cm_error=0.01 fall=last
meas tran t_done when v(done)=0.9 rise=1
let wakeup_us = 1e6*((t_done + t_settled + abs(t_done - t_settled))/2 - ten)
if abs(cm_drift_mv) gt 2
  echo "output common mode still drifting at the end of the run; wake-up not reached"
  let wakeup_us = 1e3
end

let code = 0
let bit = 0
foreach node code0 code1 code2 code3 code4 code5
  meas tran level find v($node) at=$&t1
  if level gt 0.9
    let code = code + 2^bit
  end
  let bit = bit + 1
end
print gain_i_db gain_q_db
print zr zx
print code
print gain_db
print s11_db
print power_mw
print cm_final cm_drift_mv
if flo_level gt 0.75e9
  print wakeup_us
end
.endc
.end
