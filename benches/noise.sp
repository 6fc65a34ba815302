Bukira noise figure estimate: .noise on the TIA in the mixer's LTI equivalent
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice

* ngspice has no periodic noise analysis, so this NF is an estimate from .noise
* on the transistor TIA in the mixer's LTI equivalent.
.param vdd=1.8
.param vbn_pin=1.60
.param fif=5e6

* equivalent from extract_equivalent.sp at tt, with its slope against Rsw
.param rsw_extracted=14.2
.param heq=0.9041
.param req_node=130.9
.param ceq_node=8.13p
.param dreq_drsw=2.0

* switch gate drive at the top of its phase and body offset, from the rsw bench
.param vgs_on=1.41
.param vbody=0.05

* Default solver, because KLU breaks .noise. The step's common-mode shift is a
* few uV on 1 V, and default tolerances move its zero by 0.3 code.
.options sparse reltol=1e-6 vntol=1e-9 abstol=1e-13

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vbpsrc vbp 0 0.44
vbnsrc vbn 0 {vbn_pin}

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
ceqp inp 0 {ceq_node}
ceqn inn 0 {ceq_node}

* mixer switch at its on-state drive, sensing the TIA input DC without loading it
bswg swg 0 v=v(inp) + vgs_on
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
.csparam rsw_extracted={rsw_extracted}
.csparam heq={heq}
.csparam req_node={req_node}
.csparam ceq_node={ceq_node}
.csparam dreq_drsw={dreq_drsw}

.control
set num_threads=1

* figures kept across plots, made before the first analysis
let keep = vector(6)

* g2 zero: common-mode shift of the inputs between step on and step off, with
* the gates held and the mixer side open, against the DAC code
alter rsource = 1e12
alter rrest = 1e12
alter vshort dc = $&vdd_level
alter vstep dc = $&vdd_level
alter vsrc dc = $&vdd_level
alter vsnk dc = 0
dc vbpsrc 0.10 0.73 0.01
alter vsnk dc = $&vdd_level
dc vbpsrc 0.10 0.73 0.01
alter vsrc dc = 0
alter vsnk dc = 0
dc vbpsrc 0.10 0.73 0.01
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
let vbp_zero = 0.10 + 0.01*code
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

* equivalent moved to the measured Rsw, then split
let w = 2*pi*fif
let req_now = req_node + dreq_drsw*(rsw - rsw_extracted)
let gdiff = 1/(2*req_now)
let bdiff = w*ceq_node/2
let zdiff_re = gdiff/(gdiff^2 + bdiff^2)
let source_share = 2*heq^2*100/zdiff_re
let rsource_now = 1/(source_share*gdiff)
let rrest_now = 1/((1 - source_share)*gdiff)
alter rsource = $&rsource_now
alter rrest = $&rrest_now
let keep[2] = rsw
let keep[3] = vin_dc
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
print code
print vbp_zero
print rsw
print vin_dc
print source_share
print teq_kelvin
print tia_share
print load_share
print nf_db
.endc
.end
