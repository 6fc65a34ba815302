Mixer LTI equivalent: ideal-switch extraction of the eight-switch mixer

* Rsw is the tt value of the rsw bench, with ideal 25% phases. The noise bench
* extracts its own corner's equivalent in the run; set rsw, duty and csh here to
* check one by hand. g1 and zb_node are the core's tt values.
.param rsw=14.2
.param duty=0.25
.param drsw=4
.param g1=4.4m
.param zb_node=137
.param csh=9p
.param flo=1e9
.param fif=5e6
.param frf={flo + fif}
.param vsrc=0.1
.param rload_low={0.5/(2*g1)}
.param rload_high={2/(2*g1)}
.param tsettle=20n
.param twin={1/fif}

.model ideal_switch sw vt=0.5 vh=0 ron={rsw} roff=1e9

* Phases at fLO, each on for duty x T between 0.5 V crossings, p1 centred on
* t = 0 so that the I output is in phase with the source. duty is 0.25 unless
* the clock generator's measured duty is given.
vp1 p1 0 pulse(0 1 {(1 - duty/2)/flo - 1p} 2p 2p {duty/flo - 2p} {1/flo})
vp2 p2 0 pulse(0 1 {(0.25 - duty/2)/flo - 1p} 2p 2p {duty/flo - 2p} {1/flo})
vp3 p3 0 pulse(0 1 {(0.5 - duty/2)/flo - 1p} 2p 2p {duty/flo - 2p} {1/flo})
vp4 p4 0 pulse(0 1 {(0.75 - duty/2)/flo - 1p} 2p 2p {duty/flo - 2p} {1/flo})

* differential RF source, EMF vsrc at fLO + fIF
bsp srcp 0 v=vsrc/2*cos(2*pi*frf*time)
bsn srcn 0 v=-vsrc/2*cos(2*pi*frf*time)

.subckt switched_mixer srcp srcn p1 p2 p3 p4 rfp rfn bbip bbin rload=100
rsp srcp rfp 50
rsn srcn rfn 50
s1 rfp bbip p1 0 ideal_switch
s2 rfn bbin p1 0 ideal_switch
s3 rfp bbqp p2 0 ideal_switch
s4 rfn bbqn p2 0 ideal_switch
s5 rfp bbin p3 0 ideal_switch
s6 rfn bbip p3 0 ideal_switch
s7 rfp bbqn p4 0 ideal_switch
s8 rfn bbqp p4 0 ideal_switch
cship bbip 0 {csh}
cshin bbin 0 {csh}
cshqp bbqp 0 {csh}
cshqn bbqn 0 {csh}
rlip bbip 0 {rload}
rlin bbin 0 {rload}
rlqp bbqp 0 {rload}
rlqn bbqn 0 {rload}
.ends switched_mixer

* one copy for each load
xlow srcp srcn p1 p2 p3 p4 rfp_low rfn_low bbip_low bbin_low switched_mixer rload={rload_low}
xhigh srcp srcn p1 p2 p3 p4 rfp_high rfn_high bbip_high bbin_high switched_mixer rload={rload_high}

* phasor integrands: baseband pair at fIF, port voltage and current at fRF
bblc blc 0 v=(v(bbip_low)-v(bbin_low))*cos(2*pi*fif*time)
bbls bls 0 v=(v(bbip_low)-v(bbin_low))*sin(2*pi*fif*time)
bbhc bhc 0 v=(v(bbip_high)-v(bbin_high))*cos(2*pi*fif*time)
bbhs bhs 0 v=(v(bbip_high)-v(bbin_high))*sin(2*pi*fif*time)
bvlc vlc 0 v=(v(rfp_low)-v(rfn_low))*cos(2*pi*frf*time)
bvls vls 0 v=(v(rfp_low)-v(rfn_low))*sin(2*pi*frf*time)
bilc ilc 0 v=(v(srcp)-v(rfp_low)-v(srcn)+v(rfn_low))/100*cos(2*pi*frf*time)
bils ils 0 v=(v(srcp)-v(rfp_low)-v(srcn)+v(rfn_low))/100*sin(2*pi*frf*time)
bvhc vhc 0 v=(v(rfp_high)-v(rfn_high))*cos(2*pi*frf*time)
bvhs vhs 0 v=(v(rfp_high)-v(rfn_high))*sin(2*pi*frf*time)
bihc ihc 0 v=(v(srcp)-v(rfp_high)-v(srcn)+v(rfn_high))/100*cos(2*pi*frf*time)
bihs ihs 0 v=(v(srcp)-v(rfp_high)-v(srcn)+v(rfn_high))/100*sin(2*pi*frf*time)

.save v(blc) v(bls) v(bhc) v(bhs) v(vlc) v(vls) v(ilc) v(ils) v(vhc) v(vhs) v(ihc) v(ihs)
.csparam rsw={rsw}
.csparam duty={duty}
.csparam drsw={drsw}
.csparam g1={g1}
.csparam zb_node={zb_node}
.csparam csh={csh}
.csparam fif={fif}
.csparam vsrc={vsrc}
.csparam rload_low={rload_low}
.csparam rload_high={rload_high}
.csparam t1={tsettle}
.csparam t2={tsettle + twin}
.options reltol=1e-5 abstol=1e-12 vntol=1e-8
.tran 5p {tsettle + twin} 0 5p

.control
set num_threads=1
let w = 2*pi*fif
let zload_low = 2*rload_low
let zload_high = 2*rload_high
let zload_tia = 1/g1
let zload_core = 2*zb_node

* two runs, Rsw + drsw for the slope first, then Rsw itself, so that the
* figures below come from the last plot
let runs = 0
let heq_run = vector(2)
let req_run = vector(2)
while runs lt 2
  let ron_now = rsw + (1 - runs)*drsw
  altermod ideal_switch ron = $&ron_now
  run

  * phasors V = (2/T) integral of v e^(-jwt)
  let scale = 2/(t2 - t1)
  meas tran blc_i integ v(blc) from=$&t1 to=$&t2
  meas tran bls_i integ v(bls) from=$&t1 to=$&t2
  meas tran bhc_i integ v(bhc) from=$&t1 to=$&t2
  meas tran bhs_i integ v(bhs) from=$&t1 to=$&t2
  meas tran vlc_i integ v(vlc) from=$&t1 to=$&t2
  meas tran vls_i integ v(vls) from=$&t1 to=$&t2
  meas tran ilc_i integ v(ilc) from=$&t1 to=$&t2
  meas tran ils_i integ v(ils) from=$&t1 to=$&t2
  meas tran vhc_i integ v(vhc) from=$&t1 to=$&t2
  meas tran vhs_i integ v(vhs) from=$&t1 to=$&t2
  meas tran ihc_i integ v(ihc) from=$&t1 to=$&t2
  meas tran ihs_i integ v(ihs) from=$&t1 to=$&t2
  let vbb_low = scale*(blc_i - j(bls_i))
  let vbb_high = scale*(bhc_i - j(bhs_i))
  let vrf_low = scale*(vlc_i - j(vls_i))
  let irf_low = scale*(ilc_i - j(ils_i))
  let vrf_high = scale*(vhc_i - j(vhs_i))
  let irf_high = scale*(ihc_i - j(ihs_i))

  * Thevenin of one baseband pair: vbb = H vsrc - Z iload
  let iload_low = vbb_low/zload_low
  let iload_high = vbb_high/zload_high
  let zeq = (vbb_low - vbb_high)/(iload_high - iload_low)
  let heq_c = (vbb_low + zeq*iload_low)/vsrc

  * RF side: irf = Y0 vsrc + K iload, closed onto G = 2 g1 a node
  let kback = (irf_low - irf_high)/(iload_low - iload_high)
  let y0 = (irf_low - kback*iload_low)/vsrc
  let iload_tia = heq_c*vsrc/(zload_tia + zeq)
  let irf_tia = y0*vsrc + kback*iload_tia
  let zin_tia = vsrc/irf_tia - 100
  let gain_tia = heq_c*zload_tia/(zload_tia + zeq)
  let iload_core = heq_c*vsrc/(zload_core + zeq)
  let zin_core = vsrc/(y0*vsrc + kback*iload_core) - 100

  let heq_run[runs] = mag(heq_c)
  let req_run[runs] = 0.5/real(1/zeq)
  if runs eq 1
    let heq = mag(heq_c)
    let heq_deg = 180/pi*ph(heq_c)
    let zeq_re = real(zeq)
    let zeq_im = imag(zeq)
    let req_node = req_run[1]
    let ceq_node = 2*imag(1/zeq)/w
    let norton = heq_c/zeq
    let gn_siemens = mag(norton)
    let gn_deg = 180/pi*ph(norton)
    let source_share = 2*mag(heq_c)^2*100/real(zeq)
    let yzero_re = real(y0)
    let yzero_im = imag(y0)
    let kback_re = real(kback)
    let kback_im = imag(kback)
    let zin_re = real(zin_tia)
    let zin_im = imag(zin_tia)
    let s11_db = 20*log10(mag((zin_tia - 100)/(zin_tia + 100)))
    let gain_db = 20*log10(mag(gain_tia))
    let s11_core_db = 20*log10(mag((zin_core - 100)/(zin_core + 100)))
    let zin_core_re = real(zin_core)
    let zin_core_im = imag(zin_core)
    let zport_low = vrf_low/irf_low
    let zport_high = vrf_high/irf_high
    let zport_low_re = real(zport_low)
    let zport_high_re = real(zport_high)
  end
  let runs = runs + 1
end
let dheq_drsw = (heq_run[0] - heq_run[1])/drsw
let dreq_drsw = (req_run[0] - req_run[1])/drsw

print rsw
print duty
print g1
print heq
print heq_deg
print zeq_re
print zeq_im
print req_node
print ceq_node
print gn_siemens
print gn_deg
print source_share
print yzero_re
print yzero_im
print kback_re
print kback_im
print zin_re
print zin_im
print s11_db
print gain_db
print zin_core_re
print zin_core_im
print s11_core_db
print zport_low_re
print zport_high_re
print dheq_drsw
print dreq_drsw
.endc
.end
