Known answer: two-tone IIP3 of an ideal-switch mixer on a cubic transconductor
.include ../../benches/mixer_equivalent.spice

* Rsw must match the run of extract_equivalent.sp that the equivalent came from.
* Each node sinks i = g1_node v + g3_node v^3, the first- and third-order terms
* of a TIA input with g1 = 4.4 mS. Cubes are written as products, because
* ngspice takes x^3 and pow(x, 3) as |x|^3.
.param rsw=14.2
.param g1_node=8.8m
.param g3_node=-0.5
.param csh=9p
.param csh_core=9.09p
.param flo=1e9
.param f1=3e6
.param f2=4e6
.param ptone=-25
.param vtone={sqrt(800*1e-3*10^(ptone/10))}
.param t1=50n
.param t2={50n + 1u}

.model ideal_switch sw vt=0.5 vh=0 ron={rsw} roff=1e9
vp1 p1 0 pulse(0 1 {0.875/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp2 p2 0 pulse(0 1 {0.125/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp3 p3 0 pulse(0 1 {0.375/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})
vp4 p4 0 pulse(0 1 {0.625/flo - 1p} 2p 2p {0.25/flo - 2p} {1/flo})

* switched circuit, two tones of vtone EMF each at fLO + f1 and fLO + f2
bsp srcp 0 v=vtone/2*(cos(2*pi*(flo + f1)*time) + cos(2*pi*(flo + f2)*time))
bsn srcn 0 v=-vtone/2*(cos(2*pi*(flo + f1)*time) + cos(2*pi*(flo + f2)*time))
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
bgip bbip 0 i=g1_node*v(bbip) + g3_node*v(bbip)*v(bbip)*v(bbip)
bgin bbin 0 i=g1_node*v(bbin) + g3_node*v(bbin)*v(bbin)*v(bbin)
bgqp bbqp 0 i=g1_node*v(bbqp) + g3_node*v(bbqp)*v(bbqp)*v(bbqp)
bgqn bbqn 0 i=g1_node*v(bbqn) + g3_node*v(bbqn)*v(bbqn)*v(bbqn)

* the bench-side equivalent on the same transconductor
btone tone 0 v=vtone*(cos(2*pi*f1*time) + cos(2*pi*f2*time))
von on 0 1
xeq tone eqp eqn on mixer_equivalent
cshp eqp 0 {csh_core}
cshn eqn 0 {csh_core}
bgp eqp 0 i=g1_node*v(eqp) + g3_node*v(eqp)*v(eqp)*v(eqp)
bgn eqn 0 i=g1_node*v(eqn) + g3_node*v(eqn)*v(eqn)*v(eqn)

* differential output currents
bos os 0 v=g1_node*(v(bbip) - v(bbin)) + g3_node*(v(bbip)*v(bbip)*v(bbip) - v(bbin)*v(bbin)*v(bbin))
boe oe 0 v=g1_node*(v(eqp) - v(eqn)) + g3_node*(v(eqp)*v(eqp)*v(eqp) - v(eqn)*v(eqn)*v(eqn))

.save v(os) v(oe)
.csparam ptone={ptone}
.csparam g1_node={g1_node}
.csparam g3_node={g3_node}
.csparam rsw={rsw}
.csparam t1={t1}
.csparam t2={t2}
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.tran 5p {t2} 0 5p

.control
set num_threads=1
run
linearize v(os) v(oe)
foreach circuit os oe
  foreach frequency 2 3 4 5
    let c = v($circuit)*cos(2*pi*$frequency*1e6*time)
    let s = v($circuit)*sin(2*pi*$frequency*1e6*time)
    meas tran c_$frequency integ c from=$&t1 to=$&t2
    meas tran s_$frequency integ s from=$&t1 to=$&t2
  end
  let fundamental = (sqrt(c_3^2 + s_3^2) + sqrt(c_4^2 + s_4^2))/2
  let intermod = sqrt(c_2^2 + s_2^2)
  let upper = sqrt(c_5^2 + s_5^2)
  if upper gt intermod
    let intermod = upper
  end
  let iip3_$circuit = ptone + 10*log10(fundamental/intermod)
  let imbalance_$circuit = 20*log10(sqrt(c_2^2 + s_2^2)/sqrt(c_5^2 + s_5^2))
end
let iip3_switched_dbm = iip3_os
let iip3_equivalent_dbm = iip3_oe
let im3_imbalance_db = imbalance_os
print rsw
print g1_node
print g3_node
print iip3_switched_dbm
print iip3_equivalent_dbm
print im3_imbalance_db
.endc
.end
