Known answer: ideal-switch mixer on a linear transconductor against its LTI equivalent
.include ../../benches/mixer_equivalent.spice

* Rsw must match the run of extract_equivalent.sp that the equivalent came from
.param rsw=14.2
.param g1=4.4m
.param csh=9p
.param csh_core=9.09p
.param flo=1e9
.param fif=5e6
.param frf={flo + fif}
.param vsrc=0.1
.param rload={1/(2*g1)}
.param t1=20n
.param t2={20n + 1/fif}

.model ideal_switch sw vt=0.5 vh=0 ron={rsw} roff=1e9
vp1 p1 0 pulse(0 1 {0.875/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp2 p2 0 pulse(0 1 {0.125/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp3 p3 0 pulse(0 1 {0.375/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp4 p4 0 pulse(0 1 {0.625/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})

* switched circuit
bsp srcp 0 v=vsrc/2*cos(2*pi*frf*time)
bsn srcn 0 v=-vsrc/2*cos(2*pi*frf*time)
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

* the bench-side equivalent on the same load, with an ideal stand-in for the core's Csh
btone tone 0 v=vsrc*cos(2*pi*fif*time)
von on 0 1
xeq tone eqp eqn on mixer_equivalent
cshp eqp 0 {csh_core}
cshn eqn 0 {csh_core}
rlp eqp 0 {rload}
rln eqn 0 {rload}

* phasor integrands
bsc sc 0 v=(v(bbip)-v(bbin))*cos(2*pi*fif*time)
bss ss 0 v=(v(bbip)-v(bbin))*sin(2*pi*fif*time)
bec ec 0 v=(v(eqp)-v(eqn))*cos(2*pi*fif*time)
bes es 0 v=(v(eqp)-v(eqn))*sin(2*pi*fif*time)
bvc vc 0 v=(v(rfp)-v(rfn))*cos(2*pi*frf*time)
bvs vs 0 v=(v(rfp)-v(rfn))*sin(2*pi*frf*time)
bic ic 0 v=(v(srcp)-v(rfp)-v(srcn)+v(rfn))/100*cos(2*pi*frf*time)
bis is 0 v=(v(srcp)-v(rfp)-v(srcn)+v(rfn))/100*sin(2*pi*frf*time)

.save v(sc) v(ss) v(ec) v(es) v(vc) v(vs) v(ic) v(is)
.csparam rsw={rsw}
.csparam g1={g1}
.csparam vsrc={vsrc}
.csparam t1={t1}
.csparam t2={t2}
.options reltol=1e-5 abstol=1e-12 vntol=1e-8
.tran 5p {t2} 0 5p

.control
set num_threads=1
run
let scale = 2/(t2 - t1)
meas tran sc_i integ v(sc) from=$&t1 to=$&t2
meas tran ss_i integ v(ss) from=$&t1 to=$&t2
meas tran ec_i integ v(ec) from=$&t1 to=$&t2
meas tran es_i integ v(es) from=$&t1 to=$&t2
meas tran vc_i integ v(vc) from=$&t1 to=$&t2
meas tran vs_i integ v(vs) from=$&t1 to=$&t2
meas tran ic_i integ v(ic) from=$&t1 to=$&t2
meas tran is_i integ v(is) from=$&t1 to=$&t2
let gain_switched = scale*(sc_i - j(ss_i))/vsrc
let gain_equivalent = scale*(ec_i - j(es_i))/vsrc
let zin = (vc_i - j(vs_i))/(ic_i - j(is_i))

let gain_switched_db = 20*log10(mag(gain_switched))
let gain_switched_deg = 180/pi*ph(gain_switched)
let gain_equivalent_db = 20*log10(mag(gain_equivalent))
let gain_equivalent_deg = 180/pi*ph(gain_equivalent)
let zin_re = real(zin)
let zin_im = imag(zin)
print rsw
print g1
print gain_switched_db
print gain_switched_deg
print gain_equivalent_db
print gain_equivalent_deg
print zin_re
print zin_im
.endc
.end
