Clock generator bench: 2 GHz input, lo_en rising at 5 ns, two switch gates on each phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo2=2e9 amp=0.316

.include ../build/netlist/cg_bias.spice
.include ../build/netlist/cg_input.spice
.include ../build/netlist/cg_latch.spice
.include ../build/netlist/cg_shift.spice
.include ../build/netlist/cg_c2c.spice
.include ../build/netlist/cg_and.spice
.include ../build/netlist/cg_driver.spice
.include ../spice/clockgen.spice

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 5n 0 5.05n {vdd})
ren enable lo_en 100

* 2fLO from 50 ohm a side, 0.32 V peak differential at the pins
vlop sourcep 0 sin(0 {amp} {flo2})
vlon sourcen 0 sin(0 {-amp} {flo2})
rlop sourcep lo2p 50
rlon sourcen lo2n 50

xdut lo2p lo2n p1 p2 p3 p4 lo_en vdd 0 clockgen

* One switch gate: 0.5 pF coupling cap, W=32 um switch with source and drain at 0.9 V, 20 kohm to a 1.2 V bias.
.subckt switch_gate phase
xcap phase gate sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 mf=1
xsw channel gate channel 0 sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
xbias gate bias 0 sky130_fd_pr__res_high_po_0p35 l=17.45
vchannel channel 0 0.9
vbias bias 0 1.2
.ends
xload1a p1 switch_gate
xload1b p1 switch_gate
xload2a p2 switch_gate
xload2b p2 switch_gate
xload3a p3 switch_gate
xload3b p3 switch_gate
xload4a p4 switch_gate
xload4b p4 switch_gate

.control
set num_threads=1
save v(p1) v(p2) v(p3) v(p4) v(lo_en) v(vdd) i(vdd)
tran 1p 30n
rusage

meas tran vsup find v(vdd) at=1n
let th50 = 0.5*vsup
let th90 = 0.9*vsup
let bad = 0

* steady-state window of ten periods from 18 ns
let ten = -1
let tfull = -1
let ta = -1
let tb = -1
meas tran ten when v(lo_en)=$&th50 rise=1
meas tran tfull when v(p1)=$&th90 rise=1 td=$&ten
meas tran ta when v(p1)=$&th50 rise=1 td=18n
meas tran tb when v(p1)=$&th50 rise=11 td=18n
if ten < 0 | tfull < 0 | ta < 0 | tb < 0
  echo "error: p1 does not toggle, no figures printed"
  quit
end
let freq_ghz = 10/(tb - ta)/1e9
let startup_ns = (tfull - ten)*1e9

* duty, power and power-down current
let high1 = v(p1) gt th50
let high2 = v(p2) gt th50
let high3 = v(p3) gt th50
let high4 = v(p4) gt th50
meas tran duty_p1 avg high1 from=$&ta to=$&tb
meas tran duty_p2 avg high2 from=$&ta to=$&tb
meas tran duty_p3 avg high3 from=$&ta to=$&tb
meas tran duty_p4 avg high4 from=$&ta to=$&tb
meas tran ion avg i(vdd) from=$&ta to=$&tb
meas tran ioff avg i(vdd) from=1n to=4.5n
let power_mw = -ion*vsup*1e3
let off_current_ua = -ioff*1e6

* gaps from each fall to the next phase's rise, over ten cycles
* The window starts inside a p1 pulse, so fall k of one phase pairs with rise k of the next.
let tq = ta + 50p
let gap_ps = 1e3
let gap30_ps = 1e3
let pass = 1
while pass <= 2
  let th = th50
  if pass = 2
    let th = 0.3*vsup
  end
  let gap = 1e-9
  let k = 1
  while k <= 10
    let f1 = -1
    let f2 = -1
    let f3 = -1
    let f4 = -1
    let r1 = -1
    let r2 = -1
    let r3 = -1
    let r4 = -1
    meas tran f1 when v(p1)=$&th fall=$&k td=$&tq
    meas tran f2 when v(p2)=$&th fall=$&k td=$&tq
    meas tran f3 when v(p3)=$&th fall=$&k td=$&tq
    meas tran f4 when v(p4)=$&th fall=$&k td=$&tq
    meas tran r1 when v(p1)=$&th rise=$&k td=$&tq
    meas tran r2 when v(p2)=$&th rise=$&k td=$&tq
    meas tran r3 when v(p3)=$&th rise=$&k td=$&tq
    meas tran r4 when v(p4)=$&th rise=$&k td=$&tq
    if f1 < 0 | f2 < 0 | f3 < 0 | f4 < 0 | r1 < 0 | r2 < 0 | r3 < 0 | r4 < 0
      let bad = 1
    end
    if r2 - f1 < gap
      let gap = r2 - f1
    end
    if r3 - f2 < gap
      let gap = r3 - f2
    end
    if r4 - f3 < gap
      let gap = r4 - f3
    end
    if r1 - f4 < gap
      let gap = r1 - f4
    end
    let k = k + 1
  end
  if pass = 1
    let gap_ps = gap*1e12
  else
    let gap30_ps = gap*1e12
  end
  let pass = pass + 1
end

if bad = 0
  echo "freq_ghz = $&freq_ghz"
  echo "duty_p1 = $&duty_p1"
  echo "duty_p2 = $&duty_p2"
  echo "duty_p3 = $&duty_p3"
  echo "duty_p4 = $&duty_p4"
  echo "gap_ps = $&gap_ps"
  echo "gap30_ps = $&gap30_ps"
  echo "power_mw = $&power_mw"
  echo "startup_ns = $&startup_ns"
  echo "off_current_ua = $&off_current_ua"
else
  echo "error: a phase edge is missing, no figures printed"
end
.endc
.end
