* bias buffers: settling after 320 mV and 10 mV steps into the TIA gate load, resistors shorted
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dac.spice
.include ../build/netlist/bias_buffer.spice
.param vdd=1.8
.param rshort=200

Vsup vdd 0 {vdd}
Ven en 0 {vdd}

* DAC codes: 16, 48 at 2 us, 16 at 3 us, 32 at 4 us, 33 at 5 us, 32 at 6 us
Vc0 c0 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
Vc4 c4 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
Vc5 c5 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
Xdac c0 0 0 0 c4 c5 vbp_in en vdd 0 dac

* vbn trim pin through 10 kohm, at the same instants: 0.10 to 0.32 V moves vbn by about
* 100 mV, and 0.10 to 0.122 V by about 10 mV
Vvbn vbn_pin 0 pwl(0 0.10 2u 0.10 2.001u 0.32 3u 0.32 3.001u 0.10 4u 0.10 4.001u 0.10 5u 0.10 5.001u 0.122 6u 0.122 6.001u 0.10)
Rvbn vbn_pin vbn_in 10k

Xbuf vbp_in vbp_out vbn_in vbn_out en vdd 0 bias_buffer

* a second DAC and buffer pair held off, its own supply, same loads
Vsup_off vdd_off 0 {vdd}
Xdac_off c0 0 0 0 c4 c5 vbp_in_off 0 vdd_off 0 dac
Rvbn_off vbn_pin vbn_in_off 10k
Xbuf_off vbp_in_off vbp_off vbn_in_off vbn_off 0 vdd_off 0 bias_buffer
Xlpo1 vbp_off gate_load
Xlpo2 vbp_off gate_load
Xlpo3 vbp_off gate_load
Xlpo4 vbp_off gate_load
Xlno1 vbn_off gate_load
Xlno2 vbn_off gate_load
Xlno3 vbn_off gate_load
Xlno4 vbn_off gate_load

* TIA gate load: four gates an output, each with Cc to a 220 ohm input node
.subckt gate_load drive
Rshort drive gate {rshort}
Rc drive gate 20k
Cgate gate input 0.2p
Cc gate input 20p
Rin input mid 220
Vmid mid 0 0.9
.ends
Xlp1 vbp_out gate_load
Xlp2 vbp_out gate_load
Xlp3 vbp_out gate_load
Xlp4 vbp_out gate_load
Xln1 vbn_out gate_load
Xln2 vbn_out gate_load
Xln3 vbn_out gate_load
Xln4 vbn_out gate_load

.control
set num_threads=1
save v(vbp_out) v(vbn_out) v(vbp_in) v(vbn_in) v(vdd) i(vsup) i(vsup_off) v(vbp_off) v(vbn_off)
tran 1n 7u 0 1n

* final values 0.95 us after each step
meas tran vbp_fin_up320 find v(vbp_out) at=2.95u
meas tran vbp_fin_dn320 find v(vbp_out) at=3.95u
meas tran vbp_fin_up10 find v(vbp_out) at=5.95u
meas tran vbp_fin_dn10 find v(vbp_out) at=6.95u
meas tran vbn_fin_up100 find v(vbn_out) at=2.95u
meas tran vbn_fin_dn100 find v(vbn_out) at=3.95u
meas tran vbn_fin_up10 find v(vbn_out) at=5.95u
meas tran vbn_fin_dn10 find v(vbn_out) at=6.95u
let vbp_step_up320_mv = (vbp_fin_up320 - vbp_fin_dn320)*1000
let vbp_step_up10_mv = (vbp_fin_up10 - vbp_fin_dn10)*1000
let vbn_step_up100_mv = (vbn_fin_up100 - vbn_fin_dn100)*1000
let vbn_step_up10_mv = (vbn_fin_up10 - vbn_fin_dn10)*1000
print vbp_step_up320_mv vbp_step_up10_mv vbn_step_up100_mv vbn_step_up10_mv

* settling to 2.5 mV: last crossing of the error band inside each 1 us window
let time_axis = time
let vbp_err = abs(v(vbp_out) - (vbp_fin_up320*(time_axis ge 2u and time_axis lt 3u) + vbp_fin_dn320*(time_axis ge 3u and time_axis lt 4u) + vbp_fin_up10*(time_axis ge 5u and time_axis lt 6u) + vbp_fin_dn10*(time_axis ge 6u)))
let vbn_err = abs(v(vbn_out) - (vbn_fin_up100*(time_axis ge 2u and time_axis lt 3u) + vbn_fin_dn100*(time_axis ge 3u and time_axis lt 4u) + vbn_fin_up10*(time_axis ge 5u and time_axis lt 6u) + vbn_fin_dn10*(time_axis ge 6u)))
meas tran tp_up320 when vbp_err=2.5m fall=last from=2.0u to=2.95u
meas tran tp_dn320 when vbp_err=2.5m fall=last from=3.0u to=3.95u
meas tran tp_up10 when vbp_err=2.5m fall=last from=5.0u to=5.95u
meas tran tp_dn10 when vbp_err=2.5m fall=last from=6.0u to=6.95u
meas tran tn_up100 when vbn_err=2.5m fall=last from=2.0u to=2.95u
meas tran tn_dn100 when vbn_err=2.5m fall=last from=3.0u to=3.95u
meas tran tn_up10 when vbn_err=2.5m fall=last from=5.0u to=5.95u
meas tran tn_dn10 when vbn_err=2.5m fall=last from=6.0u to=6.95u
let vbp_settle_up320_ns = (tp_up320 - 2.0u)*1e9
let vbp_settle_dn320_ns = (tp_dn320 - 3.0u)*1e9
let vbp_settle_up10_ns = (tp_up10 - 5.0u)*1e9
let vbp_settle_dn10_ns = (tp_dn10 - 6.0u)*1e9
let vbn_settle_up100_ns = (tn_up100 - 2.0u)*1e9
let vbn_settle_dn100_ns = (tn_dn100 - 3.0u)*1e9
let vbn_settle_up10_ns = (tn_up10 - 5.0u)*1e9
let vbn_settle_dn10_ns = (tn_dn10 - 6.0u)*1e9
print vbp_settle_up320_ns vbp_settle_dn320_ns vbp_settle_up10_ns vbp_settle_dn10_ns
print vbn_settle_up100_ns vbn_settle_dn100_ns vbn_settle_up10_ns vbn_settle_dn10_ns

* supply power of the DAC and both buffers
meas tran supply_current avg i(vsup) from=1.5u to=2u
meas tran supply_voltage avg v(vdd) from=1.5u to=2u
let dac_buffers_power_mw = -supply_current*supply_voltage*1000
print dac_buffers_power_mw

* held off: supply current and outputs on their rails
meas tran off_current avg i(vsup_off) from=1.5u to=7u
meas tran vbp_off_v find v(vbp_off) at=6.9u
meas tran vbn_off_v find v(vbn_off) at=6.9u
let dac_buffers_off_current_na = -off_current*1e9
print dac_buffers_off_current_na vbp_off_v vbn_off_v
.endc
.end
