Bukira TIA sweep: g2 and IIP3 against the DAC code in the mixer's LTI equivalent
* process, res and cap models, .temp and vdd of the corner, written by make tia-sweep
.include ../build/tia_sweep/corner.spice
.include ../build/netlist/tia.spice
.include ../build/netlist/bias_buffer.spice
.include mixer_equivalent.spice

.param vbn_pin=0.10
.param ptone=-25
.param vtone={sqrt(800*1e-3*10^(ptone/10))}
.param tramp=1u
.param t1=3u
.param t2=4u

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vbpsrc vbp 0 0.50
* vbn from the level stage, its trim pin through 10 kohm
vbnpin vbn_s 0 {vbn_pin}
rbnpin vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer
vshort short 0 0
vsrc src_p 0 {vdd}
vsnk snk_n 0 0
vstep step_en 0 0

xtia inp inn outp outn vbp vbn short src_p snk_n step_en en vdd vss tia
clp outp 0 2p
cln outn 0 2p

* the core's own Csh, which the equivalent expects beside it
xcshp inp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
xcshn inn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5

* two tones at 3 and 4 MHz, ptone each from the 100 ohm source, faded in
* over tramp so that the Rc-Cc start-up has died away before the window
btone tone 0 v=vtone*min(1, time/tramp)*(sin(2*pi*3e6*time) + sin(2*pi*4e6*time))
von on 0 1
xeq tone inp inn on mixer_equivalent

* replicas of MN1 and MP1 for the devices' own g2, biased at the TIA's operating point
xrepn repn_d repn_g repn_s repn_s sky130_fd_pr__nfet_01v8_lvt L=1 W=216 nf=36
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrepp repp_d repp_g repp_s repp_s sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=160
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vrepn_d repn_d 0 1.4
vrepn_g repn_g 0 1.6
vrepn_s repn_s 0 1.05
vrepp_d repp_d 0 0.45
vrepp_g repp_g 0 0.52
vrepp_s repp_s 0 1.05

* phasor integrands of the differential output
bd d 0 v=v(outp) - v(outn)
bc2 c2 0 v=v(d)*cos(2*pi*2e6*time)
bs2 s2 0 v=v(d)*sin(2*pi*2e6*time)
bc3 c3 0 v=v(d)*cos(2*pi*3e6*time)
bs3 s3 0 v=v(d)*sin(2*pi*3e6*time)
bc4 c4 0 v=v(d)*cos(2*pi*4e6*time)
bs4 s4 0 v=v(d)*sin(2*pi*4e6*time)
bc5 c5 0 v=v(d)*cos(2*pi*5e6*time)
bs5 s5 0 v=v(d)*sin(2*pi*5e6*time)

.save v(c2) v(s2) v(c3) v(s3) v(c4) v(s4) v(c5) v(s5) v(inp) v(inn)
+ v(xtia.gnp) v(xtia.dnp) v(xtia.gpp) v(xtia.dpp)
.csparam vdd_level={vdd}
.csparam ptone={ptone}
.csparam t1={t1}
.csparam t2={t2}
.options reltol=1e-5 vntol=1e-9 abstol=1e-13

.control
set num_threads=1
* DAC taps, 15/180 to 78/180 of the supply
let dac_low = 15/180*vdd_level
let dac_high = (78.5/180)*vdd_level
let dac_step = vdd_level/180

* everything kept across analyses is made before the first one
let shift_uv = vector(64)*0
let g2_device = vector(64)*0
let iip3 = vector(64)*0
let simulated = vector(64)*0
let zero_count = 0
let zero_code = -1
let delta = 0.01
let replica_error = 0
let code = 0
let k = 0
let vbp_now = 0
let near = 0
let even = 0
let vgn = 0
let vsn = 0
let vdn = 0
let vgp = 0
let vdp = 0
let gm_main = 0
let vg_n = 0
let vg_p = 0
let gmn_up = 0
let gmp_up = 0
let gmn_down = 0
let gmp_down = 0
let mismatch = 0

* common-mode shift of the inputs between step on and step off, gates held,
* mixer side open: the calibration's rule
alter von dc = 0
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
let k = 0
while k lt 64
  let shift_uv[k] = 1e6*cm_shift[k]
  let k = k + 1
end
let k = 1
while k lt 64
  if shift_uv[k - 1]*shift_uv[k] le 0
    let zero_count = zero_count + 1
    let zero_code = k - 1 + shift_uv[k - 1]/(shift_uv[k - 1] - shift_uv[k])
  end
  let k = k + 1
end

* receive state
alter vshort dc = 0
alter vstep dc = 0
alter vsrc dc = $&vdd_level
alter vsnk dc = 0
alter von dc = 1

* g2 of the devices, g'mp - g'mn, by central differences on the replicas
let code = 0
while code lt 64
  let vbp_now = (15 + code)/180*vdd_level
  alter vbpsrc dc = $&vbp_now
  op
  let vgn = v(xtia.gnp)
  let vsn = v(inp)
  let vdn = v(xtia.dnp)
  let vgp = v(xtia.gpp)
  let vdp = v(xtia.dpp)
  let gm_main = @m.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  alter vrepn_d dc = $&vdn
  alter vrepn_s dc = $&vsn
  alter vrepp_d dc = $&vdp
  alter vrepp_s dc = $&vsn
  let vg_n = vgn + delta
  let vg_p = vgp - delta
  alter vrepn_g dc = $&vg_n
  alter vrepp_g dc = $&vg_p
  op
  let gmn_up = @m.xrepn.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp_up = @m.xrepp.msky130_fd_pr__pfet_01v8_lvt[gm]
  let vg_n = vgn - delta
  let vg_p = vgp + delta
  alter vrepn_g dc = $&vg_n
  alter vrepp_g dc = $&vg_p
  op
  let gmn_down = @m.xrepn.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp_down = @m.xrepp.msky130_fd_pr__pfet_01v8_lvt[gm]
  let g2_device[code] = 1e3*((gmp_up - gmp_down) - (gmn_up - gmn_down))/(2*delta)
  let mismatch = abs((gmn_up + gmn_down)/(2*gm_main) - 1)
  if mismatch gt replica_error
    let replica_error = mismatch
  end
  let code = code + 1
end

* IIP3 at every second code, and at every code within 4 of the zero
let code = 0
while code lt 64
  let near = abs(code - zero_code) le 4
  let even = (code - 2*floor(code/2)) eq 0
  if near + even gt 0
    let vbp_now = (15 + code)/180*vdd_level
    alter vbpsrc dc = $&vbp_now
    tran 2n $&t2 0 2n
    meas tran c2_i integ v(c2) from=$&t1 to=$&t2
    meas tran s2_i integ v(s2) from=$&t1 to=$&t2
    meas tran c3_i integ v(c3) from=$&t1 to=$&t2
    meas tran s3_i integ v(s3) from=$&t1 to=$&t2
    meas tran c4_i integ v(c4) from=$&t1 to=$&t2
    meas tran s4_i integ v(s4) from=$&t1 to=$&t2
    meas tran c5_i integ v(c5) from=$&t1 to=$&t2
    meas tran s5_i integ v(s5) from=$&t1 to=$&t2
    let fundamental = (sqrt(c3_i^2 + s3_i^2) + sqrt(c4_i^2 + s4_i^2))/2
    * the larger IM3 product, so that an unequal pair shows its worse side
    let im_low = sqrt(c2_i^2 + s2_i^2)
    let im_high = sqrt(c5_i^2 + s5_i^2)
    let intermod = (im_low + im_high + abs(im_low - im_high))/2
    let iip3[code] = ptone + 10*log10(fundamental/intermod)
    let simulated[code] = 1
  end
  let code = code + 1
end

* table
let code = 0
while code lt 64
  let vbp_now = (15 + code)/180*vdd_level
  let shift_now = shift_uv[code]
  let g2_now = g2_device[code]
  if simulated[code] gt 0
    let iip3_now = iip3[code]
    echo "code $&code: vbp $&vbp_now V, cm shift $&shift_now uV, device g2 $&g2_now mA/V^2, IIP3 $&iip3_now dBm"
  else
    echo "code $&code: vbp $&vbp_now V, cm shift $&shift_now uV, device g2 $&g2_now mA/V^2"
  end
  let code = code + 1
end

let device_zero_count = 0
let device_zero_code = -1
let k = 1
while k lt 64
  if g2_device[k - 1]*g2_device[k] le 0
    let device_zero_count = device_zero_count + 1
    let device_zero_code = k - 1 + g2_device[k - 1]/(g2_device[k - 1] - g2_device[k])
  end
  let k = k + 1
end

* best IIP3, the run of codes around it with IIP3 >= +2 dBm, and whether the
* g2 zero of the calibration falls inside that run
let best = -100
let best_code = -1
let k = 0
while k lt 64
  if simulated[k] gt 0
    if iip3[k] gt best
      let best = iip3[k]
      let best_code = k
    end
  end
  let k = k + 1
end
let iip3_best_dbm = best
let window_low = -1
let window_high = -1
if best ge 2
  let window_low = best_code
  let k = best_code - 1
  while k ge 0
    if simulated[k] gt 0
      if iip3[k] lt 2
        break
      end
      let window_low = k
    end
    let k = k - 1
  end
  let window_high = best_code
  let k = best_code + 1
  while k lt 64
    if simulated[k] gt 0
      if iip3[k] lt 2
        break
      end
      let window_high = k
    end
    let k = k + 1
  end
end
* slope of the device g2 against code across the code step that holds each zero
let g2_slope_at_zero = 0
if zero_code ge 0
  let below = floor(zero_code)
  if below gt 62
    let below = 62
  end
  let g2_slope_at_zero = g2_device[below + 1] - g2_device[below]
end
let g2_slope_at_device_zero = 0
if device_zero_code ge 0
  let below = floor(device_zero_code)
  if below gt 62
    let below = 62
  end
  let g2_slope_at_device_zero = g2_device[below + 1] - g2_device[below]
end

let nearest = floor(zero_code + 0.5)
let iip3_at_zero_dbm = -100
if nearest ge 0
  let iip3_at_zero_dbm = iip3[nearest]
end
let zero_in_window = 0
if zero_count eq 1
  if window_low ge 0
    if (zero_code ge window_low) + (zero_code le window_high) eq 2
      let zero_in_window = 1
    end
  end
end
print replica_error
print zero_count
print zero_code
print device_zero_count
print device_zero_code
print g2_slope_at_zero
print g2_slope_at_device_zero
print iip3_at_zero_dbm
print iip3_best_dbm
print best_code
print window_low
print window_high
print zero_in_window
.endc
.end
