Bukira core conversion gain: RF port to differential baseband output at 5 MHz IF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/mixer.spice
.include ../spice/core.spice
.include ../build/netlist/mixer_bias.spice
.include ../build/netlist/bias_buffer.spice

.param vdd=1.8
.param flo=1e9
.param fif=5e6
.param frf={flo + fif}
.param tlo={1/flo}
.param tedge=50p
.param vbn_pin=0.10
* -40 dBm available from 100 ohm differential
.param vrf={sqrt(8*100*1e-7)/2}
.param twin=200n
.param tstop=600n

vdd vdd 0 {vdd}
vss vss 0 0

* controls, receive state (the search below changes them)
ven en 0 {vdd}
vmix mix_on 0 {vdd}
vshort short 0 0
vsrc src_p 0 {vdd}
vsnk snk_n 0 0
vstep step_en 0 0

* vbn from the level stage, its trim pin through 10 kohm; vbp from a buffer-like 500 ohm
vvbn vbn_s 0 {vbn_pin}
rvbn vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer
vvbp vbp_s 0 0.5
rvbp vbp_s vbp 500

* 25% phases with 50 ps edges through a 50 ohm driver, starting at their mean
vph1 ph1 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4 - tedge} {tlo})
vph2 ph2 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vph3 ph3 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vph4 ph4 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
rph1 ph1 p1 50
rph2 ph2 p2 50
rph3 ph3 p3 50
rph4 ph4 p4 50
.ic v(p1)={vdd/4} v(p2)={vdd/4} v(p3)={vdd/4} v(p4)={vdd/4}

* RF tone from 100 ohm differential through 1 nF blocks
vrfp rfp_s 0 dc 0 sin(0 {vrf} {frf})
vrfn rfn_s 0 dc 0 sin(0 {-vrf} {frf})
rrfp rfp_s rfp_a 50
rrfn rfn_s rfn_a 50
cblkp rfp_a rfp 1n
cblkn rfn_a rfn 1n

xcore rfp rfn bbip bbin bbqp bbqn outip outin outqp outqn p1 p2 p3 p4 ret bbcm
+ vbp vbn short src_p snk_n step_en en vdd vss core
xbias rfp rfn bbip bbin bbqp bbqn ret bbcm mix_on en vdd vss vbn vbp mixer_bias

cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* phasors for the gain
bic ic 0 v=(v(outip)-v(outin))*cos(2*pi*fif*time)
bis is 0 v=(v(outip)-v(outin))*sin(2*pi*fif*time)
bqc qc 0 v=(v(outqp)-v(outqn))*cos(2*pi*fif*time)
bqs qs 0 v=(v(outqp)-v(outqn))*sin(2*pi*fif*time)
bvc vc 0 v=(v(rfp)-v(rfn))*cos(2*pi*frf*time)
bvs vs 0 v=(v(rfp)-v(rfn))*sin(2*pi*frf*time)
.save v(ic) v(is) v(qc) v(qs) v(vc) v(vs) v(bbip) v(bbin) v(bbqp) v(bbqn)

.csparam vdd_level={vdd}
.csparam tstop={tstop}
.csparam twin={twin}
* reltol stays at its default: with 2e-3 the run at LO 0.5 GHz stopped at
* 130 ns with a timestep too small
.options klu

.control
set num_threads=1

* g2 zero of the core itself: with the shorts closed and the mixer held off,
* the step from each TIA's own injector is applied with both signs, and the
* summed common-mode shift of the four baseband nodes is compared with the
* neutral setting (source and sink on the same node). It is negative below
* the zero and positive above it.
alter vmix dc = 0
alter vshort dc = $&vdd_level
alter vstep dc = $&vdd_level
* the DAC spans 15/180 to 78/180 of the supply
let vbp_high = 78/180 * vdd_level
let vbp_low = 0
let vbp_try = vbp_high
* loop vectors live in the constants plot, so that every op run sees them
let shift = 1
let cm_neutral = 0
let cm_plus = 0
let cm_minus = 0
let found = 0
let halves = 0
while halves < 10
  alter vvbp dc = $&vbp_try
  alter vsrc dc = $&vdd_level
  alter vsnk dc = 0
  op
  let cm_neutral = v(bbip) + v(bbin) + v(bbqp) + v(bbqn)
  alter vsnk dc = $&vdd_level
  op
  let cm_plus = v(bbip) + v(bbin) + v(bbqp) + v(bbqn)
  alter vsrc dc = 0
  alter vsnk dc = 0
  op
  let cm_minus = v(bbip) + v(bbin) + v(bbqp) + v(bbqn)
  let shift = (cm_plus + cm_minus) / 2 - cm_neutral
  echo "vbp $&vbp_try: shift of the four nodes $&shift V"
  if found = 0
    * walk down from the top of the DAC range until the sign turns
    if shift < 0
      let found = 1
      let vbp_low = vbp_try
      let vbp_try = (vbp_low + vbp_high) / 2
    else
      let vbp_high = vbp_try
      let vbp_try = vbp_try - 0.05
      if vbp_try < 15/180 * vdd_level
        let halves = 99
      end
    end
  else
    if shift < 0
      let vbp_low = vbp_try
    else
      let vbp_high = vbp_try
    end
    let vbp_try = (vbp_low + vbp_high) / 2
    let halves = halves + 1
  end
end
let vbp_zero = vbp_try
print vbp_zero found

* reception at the zero
alter vvbp dc = $&vbp_zero
alter vshort dc = 0
alter vstep dc = 0
alter vsrc dc = $&vdd_level
alter vsnk dc = 0
alter vmix dc = $&vdd_level
tran 2p $&tstop 0 20p
let t2 = tstop
let t1 = tstop - twin
meas tran ic_i integ v(ic) from=$&t1 to=$&t2
meas tran is_i integ v(is) from=$&t1 to=$&t2
meas tran qc_i integ v(qc) from=$&t1 to=$&t2
meas tran qs_i integ v(qs) from=$&t1 to=$&t2
meas tran vc_i integ v(vc) from=$&t1 to=$&t2
meas tran vs_i integ v(vs) from=$&t1 to=$&t2
let vport = sqrt(vc_i^2 + vs_i^2)
let gain_i_db = 20*log10(sqrt(ic_i^2 + is_i^2)/vport)
let gain_q_db = 20*log10(sqrt(qc_i^2 + qs_i^2)/vport)
print gain_i_db gain_q_db
if found = 1
  let gain_db = (gain_i_db + gain_q_db - abs(gain_i_db - gain_q_db))/2
  print gain_db
end
.endc
.end
