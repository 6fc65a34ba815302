TIA zero of the step shift: on-chip injector against balanced steps from the bench
* One TIA with vbp from an ideal source through 500 ohm (0.15 V + 10 mV a code)
* and vbn from the level stage, in its calibration state. The summed common-mode shift of the two
* input nodes is read with the on-chip injector and, with the injector off,
* with ideal balanced steps of 204, 150, 100 and 60 uA, equal and opposite
* into the two nodes. Not part of CI; run by hand with ngspice.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/bias_buffer.spice
.param vdd=1.8
.param vbn_pin=0.10
vdd vdd 0 {vdd}
vss vss 0 0
vbpsrc vbp_ideal 0 0.5
rbp vbp_ideal vbp 500
* vbn from the level stage, its trim pin through 10 kohm
vbnpin vbn_s 0 {vbn_pin}
rbnpin vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer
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
.csparam vdd_level={vdd}
.control
set num_threads=1
* DAC taps, 15/180 to 78/180 of the supply
let dac_low = 15/180*vdd_level
let dac_high = (78.5/180)*vdd_level
let dac_step = vdd_level/180
* on-chip injector: neutral, +, - (codes 30 to 55 printed)
alter vsrc dc = 1.8
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsnk dc = 1.8
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsrc dc = 0
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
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
dc vbpsrc $&dac_low $&dac_high $&dac_step
set neutral = $curplot
foreach cur 204u 150u 100u 60u
  alter ibp dc = $cur
  alter ibn dc = $cur
  dc vbpsrc $&dac_low $&dac_high $&dac_step
  set plus = $curplot
  alter ibp dc = -$cur
  alter ibn dc = -$cur
  dc vbpsrc $&dac_low $&dac_high $&dac_step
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
