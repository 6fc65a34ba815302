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
* injector off, ideal balanced steps of each size against the same neutral run
alter vstep dc = 0
alter vsrc dc = 1.8
alter vsnk dc = 0
alter ibp dc = 0
alter ibn dc = 0
dc vbpsrc 0.10 0.73 0.01
set neutral = $curplot
foreach cur 204u 150u 100u 60u
  alter ibp dc = $cur
  alter ibn dc = $cur
  dc vbpsrc 0.10 0.73 0.01
  set plus = $curplot
  alter ibp dc = -$cur
  alter ibn dc = -$cur
  dc vbpsrc 0.10 0.73 0.01
  let sh = ({$plus}.v(inp) + {$plus}.v(inn) + v(inp) + v(inn))/4 - ({$neutral}.v(inp) + {$neutral}.v(inn))/2
  let sa = 1e3*({$plus}.v(inp) - {$plus}.v(inn))/2
  let k = 30
  while k lt 56
    let s = 1e6*sh[k]
    let st = sa[k]
    echo "bal $cur code $&k shift_uv $&s step_mv $&st"
    let k = k + 1
  end
end
.endc
.end
