* dac: output at every code, INL, DNL and tap resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dac.spice
.param vdd=1.8

Vsup vdd 0 {vdd}
Ven en 0 {vdd}

* code bits from one swept value, 0/vdd levels
Vcode code 0 0
Bc0 c0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bc1 c1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bc2 c2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bc3 c3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bc4 c4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bc5 c5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Itest 0 out 0
Xdac c0 c1 c2 c3 c4 c5 out en vdd 0 dac

.control
set num_threads=1
save v(out) v(code) i(vsup)

* every code
dc vcode 0 63 1
let vout = v(out)
let npoints = length(vout)
print npoints
let index = v(code)
let lsb = (vout[63] - vout[0])/63
let inl = (vout - vout[0] - index*lsb)/lsb
let dnl = (vout[1,63] - vout[0,62])/lsb - 1
let error_ideal = (vout - 0.15 - index*0.01)/0.01
let out_code0 = vout[0]
let out_code32 = vout[32]
let out_code63 = vout[63]
let lsb_mv = lsb*1000
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
let error_max_lsb = vecmax(abs(error_ideal))
let string_current_ua = vecmax(-i(vsup))*1e6
print out_code0 out_code32 out_code63 lsb_mv inl_max_lsb dnl_max_lsb error_max_lsb string_current_ua
print vout

* tap resistance at codes 0 and 63, from a 100 nA test current
alter itest dc = 100n
dc vcode 0 63 63
let tap_resistance_code0_kohm = (v(out)[0] - dc1.out_code0)/100n/1000
let tap_resistance_code63_kohm = (v(out)[1] - dc1.out_code63)/100n/1000
print tap_resistance_code0_kohm tap_resistance_code63_kohm

* string off
alter itest dc = 0
alter ven dc = 0
dc vcode 63 63 1
let off_current_na = -i(vsup)*1e9
print off_current_na
.endc
.end
