* detector: known-answer test of the g2 sign, seven decisions with per-cycle shifts of +40u, -40u, +10u, -10u, 0, +2m and -2m V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/det_reference.spice
.include ../build/netlist/det_ota.spice
.include ../build/netlist/det_integrator.spice
.include ../build/netlist/det_strongarm.spice
.include ../spice/detector.spice
.param vdd=1.8

Vsup vdd 0 {vdd}
* det_en rises well before the first decision, as in the wake-up sequence
Ven det_en 0 pwl(0 0 100n 0 101n {vdd})

* per-cycle common-mode shift of each decision, V_nostep - V_step at every node
.param shift_p40u=4e-05
.param shift_m40u=-4e-05
.param shift_p10u=1e-05
.param shift_m10u=-1e-05
.param shift_zero=0
.param shift_p2m=0.002
.param shift_m2m=-0.002

* baseband drive: +-30 mV step at clocks 6+2k, sign alternating with k, the
* common mode lowered by the shift while the step is on; plus side and minus side
* each drive one I and one Q node
Vplus_dc plus0 0 0.9
Vminus_dc minus0 0 0.9
Vplus_p40ua plus1 plus0 pulse(0 {0.03-shift_p40u} 1.6e-06 1n 1n 99n 400n 4)
Vplus_p40ub plus2 plus1 pulse(0 {-0.03-shift_p40u} 1.8e-06 1n 1n 99n 400n 4)
Vminus_p40ua minus1 minus0 pulse(0 {-0.03-shift_p40u} 1.6e-06 1n 1n 99n 400n 4)
Vminus_p40ub minus2 minus1 pulse(0 {0.03-shift_p40u} 1.8e-06 1n 1n 99n 400n 4)
Vplus_m40ua plus3 plus2 pulse(0 {0.03-shift_m40u} 3.9e-06 1n 1n 99n 400n 4)
Vplus_m40ub plus4 plus3 pulse(0 {-0.03-shift_m40u} 4.1e-06 1n 1n 99n 400n 4)
Vminus_m40ua minus3 minus2 pulse(0 {-0.03-shift_m40u} 3.9e-06 1n 1n 99n 400n 4)
Vminus_m40ub minus4 minus3 pulse(0 {0.03-shift_m40u} 4.1e-06 1n 1n 99n 400n 4)
Vplus_p10ua plus5 plus4 pulse(0 {0.03-shift_p10u} 6.2e-06 1n 1n 99n 400n 4)
Vplus_p10ub plus6 plus5 pulse(0 {-0.03-shift_p10u} 6.4e-06 1n 1n 99n 400n 4)
Vminus_p10ua minus5 minus4 pulse(0 {-0.03-shift_p10u} 6.2e-06 1n 1n 99n 400n 4)
Vminus_p10ub minus6 minus5 pulse(0 {0.03-shift_p10u} 6.4e-06 1n 1n 99n 400n 4)
Vplus_m10ua plus7 plus6 pulse(0 {0.03-shift_m10u} 8.5e-06 1n 1n 99n 400n 4)
Vplus_m10ub plus8 plus7 pulse(0 {-0.03-shift_m10u} 8.7e-06 1n 1n 99n 400n 4)
Vminus_m10ua minus7 minus6 pulse(0 {-0.03-shift_m10u} 8.5e-06 1n 1n 99n 400n 4)
Vminus_m10ub minus8 minus7 pulse(0 {0.03-shift_m10u} 8.7e-06 1n 1n 99n 400n 4)
Vplus_zeroa plus9 plus8 pulse(0 {0.03-shift_zero} 1.08e-05 1n 1n 99n 400n 4)
Vplus_zerob plus10 plus9 pulse(0 {-0.03-shift_zero} 1.1e-05 1n 1n 99n 400n 4)
Vminus_zeroa minus9 minus8 pulse(0 {-0.03-shift_zero} 1.08e-05 1n 1n 99n 400n 4)
Vminus_zerob minus10 minus9 pulse(0 {0.03-shift_zero} 1.1e-05 1n 1n 99n 400n 4)
Vplus_p2ma plus11 plus10 pulse(0 {0.03-shift_p2m} 1.31e-05 1n 1n 99n 400n 4)
Vplus_p2mb plus12 plus11 pulse(0 {-0.03-shift_p2m} 1.33e-05 1n 1n 99n 400n 4)
Vminus_p2ma minus11 minus10 pulse(0 {-0.03-shift_p2m} 1.31e-05 1n 1n 99n 400n 4)
Vminus_p2mb minus12 minus11 pulse(0 {0.03-shift_p2m} 1.33e-05 1n 1n 99n 400n 4)
Vplus_m2ma plus13 plus12 pulse(0 {0.03-shift_m2m} 1.54e-05 1n 1n 99n 400n 4)
Vplus_m2mb plus14 plus13 pulse(0 {-0.03-shift_m2m} 1.56e-05 1n 1n 99n 400n 4)
Vminus_m2ma minus13 minus12 pulse(0 {-0.03-shift_m2m} 1.54e-05 1n 1n 99n 400n 4)
Vminus_m2mb minus14 minus13 pulse(0 {0.03-shift_m2m} 1.56e-05 1n 1n 99n 400n 4)

* TIA input nodes: 220 ohm source and 9 pF
Rbbip plus14 bbip 220
Cbbip bbip 0 9p
Rbbqp plus14 bbqp 220
Cbbqp bbqp 0 9p
Rbbin minus14 bbin 220
Cbbin bbin 0 9p
Rbbqn minus14 bbqn 220
Cbbqn bbqn 0 9p

* control, 100 ns clocks: az in clocks 4-5, sum over each no-step clock and
* 3 ns ahead of the steps' edges as the delay gates give it, cmp_clk in the
* second half of clock 22
Vaz az 0 pulse(0 {vdd} 1.4e-06 1n 1n 199n 2.3u)
Vcmp_clk cmp_clk 0 pulse(0 {vdd} 3.25e-06 1n 1n 49n 2.3u)
Vsum_0 sum0 0 0
Vsum_p40u sum1 sum0 pulse(0 {vdd} 1.697u 1n 1n 99n 200n 8)
Vsum_m40u sum2 sum1 pulse(0 {vdd} 3.997u 1n 1n 99n 200n 8)
Vsum_p10u sum3 sum2 pulse(0 {vdd} 6.297u 1n 1n 99n 200n 8)
Vsum_m10u sum4 sum3 pulse(0 {vdd} 8.597u 1n 1n 99n 200n 8)
Vsum_zero sum5 sum4 pulse(0 {vdd} 10.9u 1n 1n 99n 200n 8)
Vsum_p2m sum6 sum5 pulse(0 {vdd} 13.2u 1n 1n 99n 200n 8)
Vsum_m2m sum7 sum6 pulse(0 {vdd} 15.5u 1n 1n 99n 200n 8)
Rsum sum7 sum 1

Xdet bbip bbin bbqp bbqn az sum cmp_clk cmp det_en vdd 0 detector
Ccmp cmp 0 5f

* a second detector held off, same controls, its own supply and baseband nodes
Vsup_off vdd_off 0 {vdd}
Roff_ip plus14 off_ip 220
Roff_in minus14 off_in 220
Roff_qp plus14 off_qp 220
Roff_qn minus14 off_qn 220
Coff_ip off_ip 0 9p
Coff_in off_in 0 9p
Coff_qp off_qp 0 9p
Coff_qn off_qn 0 9p
Xdet_off off_ip off_in off_qp off_qn az sum cmp_clk cmp_off 0 vdd_off 0 detector

* comparator alone: differential ramp about vref, up from -3 to +3 mV and
* back, one decision every 100 ns, inputs through 10 kohm like an OTA output
Vramp_cm ramp_cm 0 {4*vdd/9}
Bramp_p ramp_p0 0 v=v(ramp_cm) + 0.5*v(ramp)
Bramp_n ramp_n0 0 v=v(ramp_cm) - 0.5*v(ramp)
Vramp ramp 0 pwl(0 -3m 1.2u -3m 8.7u 3m 16.2u -3m)
Rramp_p ramp_p0 ramp_p 10k
Rramp_n ramp_n0 ramp_n 10k
Cramp_p ramp_p 0 1p
Cramp_n ramp_n 0 1p
Vramp_clk ramp_clk 0 pulse(0 {vdd} 1.2u 1n 1n 49n 100n)
Xcmp_ramp ramp_p ramp_n ramp_clk det_en cmp_ramp vdd 0 det_strongarm
Ccmp_ramp cmp_ramp 0 5f

* ngspice's step control weighs charge errors against at least chgtol (1e-14 C
* by default), and the comparator's nodes hold a few fC. With the defaults it
* kept 0.5 ns steps through each regeneration (time constant about 0.1 ns at
* tt) and the implicit step turned the growing difference over, which inverted
* the +-40 uV decisions at tt. With both tolerances tightened the steps there
* stay within about one time constant, and the decisions, offset and hysteresis
* match a run forced to 20 ps steps at tt and at ff, 1.98 V, -40 C.
.options chgtol=1e-18 trtol=1

.control
set num_threads=1
save v(cmp) v(xdet.out_signal) v(xdet.out_replica) i(vsup) i(vsup_off) v(vdd) v(cmp_ramp) v(ramp)
tran 0.5n 1.71e-05 0 0.5n

* integrator difference before the comparator clock, decision read late in clock 22
meas tran start_p40u find v(xdet.out_signal) at=1.64e-06
meas tran end_p40u find v(xdet.out_signal) at=3.24u
meas tran replica_p40u find v(xdet.out_replica) at=3.24u
meas tran cmp_p40u find v(cmp) at=3.29e-06
meas tran start_m40u find v(xdet.out_signal) at=3.94e-06
meas tran end_m40u find v(xdet.out_signal) at=5.54u
meas tran replica_m40u find v(xdet.out_replica) at=5.54u
meas tran cmp_m40u find v(cmp) at=5.59e-06
meas tran start_p10u find v(xdet.out_signal) at=6.24e-06
meas tran end_p10u find v(xdet.out_signal) at=7.84u
meas tran replica_p10u find v(xdet.out_replica) at=7.84u
meas tran cmp_p10u find v(cmp) at=7.89e-06
meas tran start_m10u find v(xdet.out_signal) at=8.54e-06
meas tran end_m10u find v(xdet.out_signal) at=10.14u
meas tran replica_m10u find v(xdet.out_replica) at=10.14u
meas tran cmp_m10u find v(cmp) at=1.019e-05
meas tran start_zero find v(xdet.out_signal) at=1.084e-05
meas tran end_zero find v(xdet.out_signal) at=12.44u
meas tran replica_zero find v(xdet.out_replica) at=12.44u
meas tran cmp_zero find v(cmp) at=1.249e-05
meas tran start_p2m find v(xdet.out_signal) at=1.314e-05
meas tran end_p2m find v(xdet.out_signal) at=14.74u
meas tran replica_p2m find v(xdet.out_replica) at=14.74u
meas tran cmp_p2m find v(cmp) at=1.479e-05
meas tran start_m2m find v(xdet.out_signal) at=1.544e-05
meas tran end_m2m find v(xdet.out_signal) at=17.04u
meas tran replica_m2m find v(xdet.out_replica) at=17.04u
meas tran cmp_m2m find v(cmp) at=1.709e-05

let diff_p40u_mv = (end_p40u - replica_p40u)*1000
let swing_p40u_mv = (end_p40u - start_p40u)*1000
let decision_p40u = cmp_p40u gt 0.9
let diff_m40u_mv = (end_m40u - replica_m40u)*1000
let swing_m40u_mv = (end_m40u - start_m40u)*1000
let decision_m40u = cmp_m40u gt 0.9
let diff_p10u_mv = (end_p10u - replica_p10u)*1000
let swing_p10u_mv = (end_p10u - start_p10u)*1000
let decision_p10u = cmp_p10u gt 0.9
let diff_m10u_mv = (end_m10u - replica_m10u)*1000
let swing_m10u_mv = (end_m10u - start_m10u)*1000
let decision_m10u = cmp_m10u gt 0.9
let diff_zero_mv = (end_zero - replica_zero)*1000
let swing_zero_mv = (end_zero - start_zero)*1000
let decision_zero = cmp_zero gt 0.9
let diff_p2m_mv = (end_p2m - replica_p2m)*1000
let swing_p2m_mv = (end_p2m - start_p2m)*1000
let decision_p2m = cmp_p2m gt 0.9
let diff_m2m_mv = (end_m2m - replica_m2m)*1000
let swing_m2m_mv = (end_m2m - start_m2m)*1000
let decision_m2m = cmp_m2m gt 0.9
print decision_p40u decision_m40u decision_p10u decision_m10u decision_zero decision_p2m decision_m2m
print diff_p40u_mv diff_m40u_mv diff_p10u_mv diff_m10u_mv diff_zero_mv diff_p2m_mv diff_m2m_mv
print swing_p2m_mv swing_m2m_mv

* threshold: per-cycle shift at which the difference crosses zero
let gain_mv_per_uv = (diff_p40u_mv - diff_m40u_mv)/80
let decision_threshold_uv = -diff_zero_mv/gain_mv_per_uv
let known_answers_wrong = (decision_p40u ne 1) + (decision_m40u ne 0) + (decision_p10u ne 1) + (decision_m10u ne 0) + (decision_p2m ne 1) + (decision_m2m ne 0)
print gain_mv_per_uv decision_threshold_uv known_answers_wrong
meas tran supply_current avg i(vsup) from=1.1e-06 to=3.3e-06
meas tran supply_voltage avg v(vdd) from=1.1u to=3.3u
let detector_power_mw = -supply_current*supply_voltage*1000
meas tran off_current avg i(vsup_off) from=1.1u to=3.3u
let detector_off_current_na = -off_current*1e9
print detector_power_mw detector_off_current_na

* comparator offset and hysteresis from the ramp: input at the clock edge
* before the first decision of each sign
meas tran t_up when v(cmp_ramp)=0.9 rise=1 from=1.3u
meas tran t_down when v(cmp_ramp)=0.9 fall=1 from=8.7u
let edge_up = floor((t_up - 1.2u)/100n)*100n + 1.2u
let edge_down = floor((t_down - 1.2u)/100n)*100n + 1.2u
meas tran ramp_up find v(ramp) at=$&edge_up
meas tran ramp_down find v(ramp) at=$&edge_down
let comparator_offset_mv = 1000*(ramp_up + ramp_down)/2
let comparator_hysteresis_mv = 1000*(ramp_up - ramp_down)
print comparator_offset_mv comparator_hysteresis_mv
.endc
.end
