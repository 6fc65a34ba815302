Bukira noise figure estimate: .noise on the TIA in the mixer's LTI equivalent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/bias_buffer.spice

* ngspice has no periodic noise analysis, so this NF is an estimate from .noise
* on the transistor TIA in the mixer's LTI equivalent.
.param vdd=1.8
.param vbn_pin=0.10
.param fif=5e6

* The equivalent is extracted in the same run at the corner (ideal switches,
* the corner's Rsw, Csh and phase duty), so no tt figures are carried over.
.include mixer_corner.spice
.param vbody=0.05
.param flo=1e9

* Default solver, because KLU breaks .noise. The step's common-mode shift is a
* few uV on 1 V, and default tolerances move its zero by 0.3 code.
.options sparse reltol=1e-6 vntol=1e-9 abstol=1e-13

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vbpsrc vbp 0 0.44
* vbn from the level stage, its trim pin through 10 kohm
vbnsrc vbn_s 0 {vbn_pin}
rbn vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer

* TIA controls, receive state
vshort short 0 0
vsrc src_p 0 {vdd}
vsnk snk_n 0 0
vstep step_en 0 0

xtia inp inn outp outn vbp vbn short src_p snk_n step_en en vdd vss tia
clp outp 0 2p
cln outn 0 2p

* Mixer equivalent, floating so that the TIA sets its own input DC. Its
* conductance is split into the source's share (the 100 ohm source seen in
* both sidebands of the LO) and the rest (Rsw and the harmonics), both at
* 290 K. ngspice 45 takes a resistor's noise temperature as temp + 300.15 K,
* so temp=-10.15 gives 290 K at any circuit temperature. teq_kelvin checks it.
iin inn inp dc 0 ac 1
rsource inp inn 1k temp=-10.15
rrest inp inn 1k temp=-10.15
ceqp inp 0 8p
ceqn inn 0 8p

* mixer switch at its on-state drive, sensing the TIA input DC without loading it
vgsdrive vgs_on 0 1.41
bswg swg 0 v=v(inp) + v(vgs_on)
bsws sws 0 v=v(inp)
bswb swb 0 v=v(inp) + vbody
bswd swd_s 0 v=v(inp) + 1m
vswsense swd_s swd 0
xsw swd swg sws swb sky130_fd_pr__nfet_01v8 L=0.15 W=76 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.csparam vdd_level={vdd}
.csparam fif={fif}
.csparam flo={flo}

.control
set num_threads=1

* figures kept across plots, made before the first analysis
let keep = vector(6)
let equivalent = vector(6)
let window = vector(2)
let rload = vector(2)

* clock-side figures of this process corner (thin oxide: tt 4.148 nm)
let process_ss = tox_lv gt 4.2e-9
let process_ff = tox_lv lt 4.1e-9
let duty = duty_tt
let vgs_top = vgs_on_tt
if process_ss
  let duty = duty_ss
  let vgs_top = vgs_on_ss
end
if process_ff
  let duty = duty_ff
  let vgs_top = vgs_on_ff
end
alter vgsdrive dc = $&vgs_top
let equivalent[0] = duty
let equivalent[1] = csh_kit

* g2 zero: common-mode shift of the inputs between step on and step off, with
* the gates held and the mixer side open, against the DAC code
* DAC taps, 15/180 to 78/180 of the supply
let dac_low = 15/180*vdd_level
let dac_high = (78.5/180)*vdd_level
let dac_step = vdd_level/180
alter rsource = 1e12
alter rrest = 1e12
alter vshort dc = $&vdd_level
alter vstep dc = $&vdd_level
alter vsrc dc = $&vdd_level
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsnk dc = $&vdd_level
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsrc dc = 0
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
let cm_shift = (dc2.v(inp) + dc2.v(inn) + dc3.v(inp) + dc3.v(inn))/4 - (dc1.v(inp) + dc1.v(inn))/2
let zero_count = 0
let zero_code = -1
let code = -1
let k = 1
while k lt 64
  let previous = cm_shift[k - 1]
  let here = cm_shift[k]
  if previous*here le 0
    let zero_count = zero_count + 1
    let zero_code = k - 1 + previous/(previous - here)
    if abs(previous) lt abs(here)
      let code = k - 1
    else
      let code = k
    end
  end
  let k = k + 1
end
print zero_count
print zero_code
if code lt 0
  echo "error: no g2 zero in the DAC range"
  quit 1
end
let vbp_zero = (15 + code)/180*vdd_level
let keep[0] = code
let keep[1] = vbp_zero

* receive state at that code
alter vshort dc = 0
alter vstep dc = 0
alter vsrc dc = $&vdd_level
alter vsnk dc = 0
alter vbpsrc dc = $&vbp_zero
op
let rsw = 1m/i(vswsense)
let vin_dc = v(inp)

let keep[2] = rsw
let keep[3] = vin_dc

* Equivalent at this Rsw, Csh and duty, from a second circuit of one baseband
* node under two loads. Only one switch on each RF pin conducts at a time, so
* the nodes do not interact and the differential pair is twice one node.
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
let equivalent[2] = mag(heq_c)
let equivalent[3] = 0.5/real(1/zeq)
let equivalent[4] = 2*imag(1/zeq)/(2*pi/(t2 - t1))
let equivalent[5] = 2*mag(heq_c)^2*100/real(zeq)
remcirc

* split into the source's share and the rest
let ceq_node = equivalent[4]
alter ceqp = $&ceq_node
alter ceqn = $&ceq_node
let source_share = equivalent[5]
let gdiff = 0.5/equivalent[3]
let rsource_now = 1/(source_share*gdiff)
let rrest_now = 1/((1 - source_share)*gdiff)
alter rsource = $&rsource_now
alter rrest = $&rrest_now
let keep[4] = source_share
let keep[5] = rsource_now

* per-device contributions need the points-per-summary argument
noise v(outp, outn) iin lin 1 $&fif $&fif 1
let total = onoise_spectrum^2
let from_source = onoise_rsource^2
let from_rest = onoise_rrest^2
let nf_db = 10*log10(total/from_source)
let zt2 = total/inoise_spectrum^2
let teq_kelvin = from_source/(4*1.380649e-23/keep[5]*zt2)
let tia_share = (total - from_source - from_rest)/total
let loads = onoise_r.xtia.xrln1.x0.rbody^2 + onoise_r.xtia.xrln2.x0.rbody^2
let loads = loads + onoise_r.xtia.xrlp1.x0.rbody^2 + onoise_r.xtia.xrlp2.x0.rbody^2
let load_share = loads/total
let code = keep[0]
let vbp_zero = keep[1]
let rsw = keep[2]
let vin_dc = keep[3]
let source_share = keep[4]
let duty = equivalent[0]
let csh = equivalent[1]
let heq = equivalent[2]
let req_node = equivalent[3]
let ceq_node = equivalent[4]
print code
print vbp_zero
print rsw
print vin_dc
print duty
print csh
print heq
print req_node
print ceq_node
print source_share
print teq_kelvin
print tia_share
print load_share
print nf_db
.endc
.end
