TIA operating point, g1, Z_B, gain and step common-mode shift against vbp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/tia.spice
.include ../build/netlist/bias_buffer.spice

.param vdd=1.8
.param code=40
.param vbn_pin=0.10

vdd vdd 0 {vdd}
vss vss 0 0

* vbp from an ideal source through a buffer-like 500 ohm
vbpsrc vbp_ideal 0 {(15+code)/180*vdd}
rbp vbp_ideal vbp 500
* vbn from the level stage, its trim pin through 10 kohm
vbnpin vbn_s 0 {vbn_pin}
rbnpin vbn_s vbn_trim 10k
vbp_idle vbp_idle_in 0 0.5
xbuffers vbp_idle_in vbp_idle vbn_trim vbn en vdd vss bias_buffer

* logic from kit buffers, receive state
vshort short 0 dc 0 pwl(0 0 1 0)
vsrc src_p 0 {vdd}
vsnk snk_n 0 0
vstep step_en 0 0
ven en 0 {vdd}

* mixer side: 150 ohm a node, Csh, AC coupled so the TIA sets its own input DC
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac -0.5
rsp sp sp1 150
rsn sn sn1 150
csp sp1 inp 1u
csn sn1 inn 1u
cshp inp 0 9p
cshn inn 0 9p

xtia inp inn outp outn vbp vbn short src_p snk_n step_en en vdd vss tia
clp outp 0 2p
cln outn 0 2p
.csparam code={code}

.csparam vdd_level={vdd}
.control
set num_threads=1
* DAC taps, 15/180 to 78/180 of the supply
let dac_low = 15/180*vdd_level
let dac_high = (78.5/180)*vdd_level
let dac_step = vdd_level/180

* operating point in receive
op
let i_branch = @m.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let gmn = @m.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let g1 = gmn + gmp
let vds_n = v(xtia.dnp) - v(inp)
let vsd_p = v(inp) - v(xtia.dpp)
let vdsat_n = @m.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_p = @m.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vin_dc = v(inp)
let vout_dc = v(outp)
let vgs_n = v(vbn) - v(inp)
let vsg_p = v(inp) - v(vbp)
print i_branch gmn gmp g1 vin_dc vout_dc vgs_n vsg_p vds_n vsd_p vdsat_n vdsat_p

* mid-band gain and input impedance
ac lin 1 5e6 5e6
let vdiff_in = v(inp) - v(inn)
let idiff = (v(sp) - v(inp)) / 150
let z_b_ohm = mag(v(inp) / idiff)
let gain_db = db(mag((v(outp) - v(outn)) / vdiff_in))
print z_b_ohm gain_db

* step common-mode shift with the gates held, against the DAC code
alter vshort dc = 1.8
alter vstep dc = 1.8
alter vsrc dc = 1.8
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsnk dc = 1.8
dc vbpsrc $&dac_low $&dac_high $&dac_step
alter vsrc dc = 0
alter vsnk dc = 0
dc vbpsrc $&dac_low $&dac_high $&dac_step
let cm_off = (dc1.v(inp) + dc1.v(inn)) / 2
let step_a = (dc2.v(inp) - dc2.v(inn)) / 2
let step_b = (dc3.v(inp) - dc3.v(inn)) / 2
let cm_shift = (dc2.v(inp) + dc2.v(inn) + dc3.v(inp) + dc3.v(inn)) / 4 - cm_off
let step_mv = 1e3 * (step_a - step_b) / 2
let code_index = 0
let zero_code = -1
let zero_count = 0
while code_index < 64
  let shift_uv = 1e6 * cm_shift[code_index]
  let step_here = step_mv[code_index]
  let cm_here = cm_off[code_index]
  echo "code $&code_index: cm_off_v = $&cm_here, step_mv = $&step_here, cm_shift_uv = $&shift_uv"
  if code_index > 0
    let previous = cm_shift[code_index - 1]
    if previous * cm_shift[code_index] < 0
      let zero_code = code_index - 1 + previous / (previous - cm_shift[code_index])
      let zero_count = zero_count + 1
    end
  end
  let code_index = code_index + 1
end
print zero_code zero_count

* slope around the zero, over four codes either side
if zero_count > 0
  let low_index = floor(zero_code) - 3
  let high_index = floor(zero_code) + 4
  let shift_per_lsb_uv = 1e6 * (cm_shift[high_index] - cm_shift[low_index]) / (high_index - low_index)
  let sum4_per_lsb_uv = 4 * shift_per_lsb_uv
  let v_step = step_mv[floor(zero_code)] / 1e3
  let g2_per_lsb_ma = -1e3 * 2 * op1.g1 * shift_per_lsb_uv * 1e-6 / (v_step * v_step)
  print shift_per_lsb_uv sum4_per_lsb_uv g2_per_lsb_ma
end

* saturation margin (Vds - Vdsat) of the four devices with the step on at the zero
if zero_count > 0
  let vbp_zero = (15 + floor(zero_code + 0.5))/180*vdd_level
  alter vbpsrc dc = $&vbp_zero
  alter vsrc dc = 1.8
  alter vsnk dc = 1.8
  op
  let margin_n1 = v(xtia.dnp) - v(inp) - @m.xtia.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_n2 = v(xtia.dnn) - v(inn) - @m.xtia.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin_p1 = v(inp) - v(xtia.dpp) - @m.xtia.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let margin_p2 = v(inn) - v(xtia.dpn) - @m.xtia.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let step_margin_n_mv = 1e3 * min(margin_n1, margin_n2)
  let step_margin_p_mv = 1e3 * min(margin_p1, margin_p2)
  print step_margin_n_mv step_margin_p_mv
  let vbp_code = (15 + code)/180*vdd_level
  alter vbpsrc dc = $&vbp_code
end

* output common-mode settling when the shorts open after calibration
alter vshort dc = 0
alter vstep dc = 0
alter vsrc dc = 1.8
alter vsnk dc = 0
* The 1 uF coupling would hold the input common mode for hundreds of us,
* so the inputs keep only Csh here, as on chip.
alter csp = 1f
alter csn = 1f
alter @vshort[pwl] = [ 0 1.8 100n 1.8 110n 0 ]
tran 2n 2.5u
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_final find out_cm at=2.5u
meas tran cm_start find out_cm at=100n
let cm_error = abs(out_cm - cm_final)
meas tran cm_jump max cm_error from=110n to=2.5u
* The drains stay on their loads in calibration, so the output common mode
* may never leave the 10 mV band and a crossing measure would fail.
let cm_jump_mv = 1e3 * cm_jump
let settle_10mv_us = 0
if cm_jump > 10m
  meas tran t_within_10mv when cm_error=10m fall=last
  let settle_10mv_us = 1e6 * (t_within_10mv - 110n)
end
print cm_start cm_final cm_jump_mv settle_10mv_us
alter @vshort[pwl] = [ 0 0 1 0 ]

* supply current in receive and in power-down, from transients
tran 1n 300n
meas tran idd_on avg i(vdd) from=200n to=300n
let idd_on_ua = -1e6 * idd_on
print idd_on_ua
alter ven dc = 0
alter vbpsrc dc = 1.8
alter vbnpin dc = 0
tran 1n 300n
meas tran idd_off avg i(vdd) from=200n to=300n
let idd_off_na = -1e9 * idd_off
print idd_off_na
.endc
.end
