TIA zero of the step shift: on-chip injector against balanced steps from the bench
* One TIA with ideal biases (vbp = 0.10 V + 10 mV a code, vbn 1.60 V through
* 500 ohm) in its calibration state. The summed common-mode shift of the two
* input nodes is read with the on-chip injector and, with the injector off,
* with ideal balanced steps of 204, 150, 100 and 60 uA, equal and opposite
* into the two nodes. Not part of CI; run by hand with ngspice.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.param vdd=1.8
.param vbn_pin=1.60
.param ib=0
vdd vdd 0 {vdd}
vss vss 0 0
vbpsrc vbp_ideal 0 0.5
rbp vbp_ideal vbp 500
vbnsrc vbn_ideal 0 {vbn_pin}
rbn vbn_ideal vbn 500
vshort short 0 1.8
vsrc src_p 0 1.8
vsnk snk_n 0 0
vstep step_en 0 1.8
ven en 0 {vdd}
rsp inp 0 1G
rsn inn 0 1G
cshp inp 0 9p
cshn inn 0 9p
ibp 0 inp 0
ibn inn 0 0
xtia inp inn outp outn vbp vbn short src_p snk_n step_en en vdd vss tia
.control
set num_threads=1
* on-chip injector: neutral, +, - (codes 30 to 55 printed)
alter vsrc dc = 1.8
alter vsnk dc = 0
dc vbpsrc 0.10 0.73 0.01
alter vsnk dc = 1.8
dc vbpsrc 0.10 0.73 0.01
alter vsrc dc = 0
alter vsnk dc = 0
dc vbpsrc 0.10 0.73 0.01
let cm_off = (dc1.v(inp) + dc1.v(inn)) / 2
let cm_shift = (dc2.v(inp) + dc2.v(inn) + dc3.v(inp) + dc3.v(inn)) / 4 - cm_off
let stepmv = 1e3*(dc2.v(inp) - dc2.v(inn))/2
let k = 30
while k lt 56
  let s = 1e6*cm_shift[k]
  let st = stepmv[k]
  echo "inj code $&k shift_uv $&s step_mv $&st"
  let k = k + 1
end
* injector off, ideal balanced steps
alter vstep dc = 0
alter vsrc dc = 1.8
alter vsnk dc = 0
alter ibp dc = 0
alter ibn dc = 0
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = 204u
alter ibn dc = 204u
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = -204u
alter ibn dc = -204u
dc vbpsrc 0.10 0.73 0.01
let sh = (dc5.v(inp) + dc5.v(inn) + dc6.v(inp) + dc6.v(inn))/4 - (dc4.v(inp) + dc4.v(inn))/2
let sa = 1e3*(dc5.v(inp) - dc5.v(inn))/2
let k = 30
while k lt 56
  let s = 1e6*sh[k]
  let st = sa[k]
  echo "bal 204u code $&k shift_uv $&s step_mv $&st"
  let k = k + 1
end
alter ibp dc = 0
alter ibn dc = 0
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = 150u
alter ibn dc = 150u
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = -150u
alter ibn dc = -150u
dc vbpsrc 0.10 0.73 0.01
let sh = (dc8.v(inp) + dc8.v(inn) + dc9.v(inp) + dc9.v(inn))/4 - (dc7.v(inp) + dc7.v(inn))/2
let sa = 1e3*(dc8.v(inp) - dc8.v(inn))/2
let k = 30
while k lt 56
  let s = 1e6*sh[k]
  let st = sa[k]
  echo "bal 150u code $&k shift_uv $&s step_mv $&st"
  let k = k + 1
end
alter ibp dc = 0
alter ibn dc = 0
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = 100u
alter ibn dc = 100u
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = -100u
alter ibn dc = -100u
dc vbpsrc 0.10 0.73 0.01
let sh = (dc11.v(inp) + dc11.v(inn) + dc12.v(inp) + dc12.v(inn))/4 - (dc10.v(inp) + dc10.v(inn))/2
let sa = 1e3*(dc11.v(inp) - dc11.v(inn))/2
let k = 30
while k lt 56
  let s = 1e6*sh[k]
  let st = sa[k]
  echo "bal 100u code $&k shift_uv $&s step_mv $&st"
  let k = k + 1
end
alter ibp dc = 0
alter ibn dc = 0
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = 60u
alter ibn dc = 60u
dc vbpsrc 0.10 0.73 0.01
alter ibp dc = -60u
alter ibn dc = -60u
dc vbpsrc 0.10 0.73 0.01
let sh = (dc14.v(inp) + dc14.v(inn) + dc15.v(inp) + dc15.v(inn))/4 - (dc13.v(inp) + dc13.v(inn))/2
let sa = 1e3*(dc14.v(inp) - dc14.v(inn))/2
let k = 30
while k lt 56
  let s = 1e6*sh[k]
  let st = sa[k]
  echo "bal 60u code $&k shift_uv $&s step_mv $&st"
  let k = k + 1
end
.endc
.end
