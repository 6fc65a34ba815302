Clock generator bench: 2fLO of 2 and 1 GHz, start from power-down, the drawn core as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param flo2=2e9
* 0 dBm available from the top level's 100 ohm differential source
.param amp={sqrt(8*100*1e-3)/2}

.include ../build/netlist/cg_bias.spice
.include ../build/netlist/cg_input.spice
.include ../build/netlist/cg_latch.spice
.include ../build/netlist/cg_kick.spice
.include ../build/netlist/cg_conv.spice
.include ../build/netlist/cg_and.spice
.include ../build/netlist/cg_driver.spice
.include ../spice/clockgen.spice
.include ../build/netlist/tia.spice
.include ../build/netlist/mixer.spice
.include ../spice/core.spice

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 5n 0 5.05n {vdd})
ren enable lo_en 100

* 2fLO
vlop sourcep 0 sin(0 {amp} {flo2})
vlon sourcen 0 sin(0 {-amp} {flo2})
rlop sourcep lo2p 50
rlon sourcen lo2n 50

xdut lo2p lo2n p1 p2 p3 p4 lo_en vdd 0 clockgen

* The drawn core as the load, with its TIAs powered down: the eight switches,
* their coupling caps and bias resistors, and the core's own phase and gate
* wiring. Switch channels and bodies sit at a baseband DC of 1.0 V and the
* gate-bias return at 1.3 V.
vchannel channel 0 1.0
vreturn return 0 1.3
vcore vcore 0 {vdd}
xcore channel channel channel channel channel channel outip outin outqp outqn
+ p1 p2 p3 p4 return channel vcore 0 0 vcore 0 0 0 vcore 0 core
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* the top level's phase wire, driver to core edge
cwire1 p1 0 21f
cwire2 p2 0 21f
cwire3 p3 0 21f
cwire4 p4 0 21f

.control
set num_threads=1
save v(p1) v(p2) v(p3) v(p4) v(lo_en) i(vdd)

foreach f2 2e9 1e9
  alterparam flo2=$f2
  reset
  tran 1p 26n
  rusage totcputime

  meas tran vsup find v(vdd) at=1n
  let th50 = 0.5*vsup
  let th90 = 0.9*vsup
  let bad = 0

  * start-up: every phase has given a full pulse
  let ten = -1
  meas tran ten when v(lo_en)=$&th50 rise=1
  let tfull = 0
  let k = 1
  while k <= 4
    let tk = -1
    meas tran tk when v(p$&k)=$&th90 rise=1 td=$&ten
    if tk < 0
      let tk = 1e-6
    end
    if tk > tfull
      let tfull = tk
    end
    let k = k + 1
  end
  * A phase that never reaches 90% gives 1000 ns, which fails the row.
  let startup_ns = (tfull - ten)*1e9
  if tfull > 0.5e-6
    echo "a phase never reaches 90% of the supply at 2fLO $f2"
    let startup_ns = 1000
  end

  * steady-state window of whole LO periods from 17 ns
  let cycles = floor(8e-9*$f2/2)
  let ta = -1
  let tb = -1
  meas tran ta when v(p1)=$&th50 rise=1 td=17n
  meas tran tb when v(p1)=$&th50 rise=$&cycles td=17n
  if ta < 0 | tb < 0 | bad > 0
    echo "error: a phase does not toggle at 2fLO $f2, no figures printed"
    quit 1
  end
  let cycles = cycles - 1
  let freq_ghz = cycles/(tb - ta)/1e9

  * duty, power and power-down current
  let high1 = v(p1) gt th50
  let high2 = v(p2) gt th50
  let high3 = v(p3) gt th50
  let high4 = v(p4) gt th50
  meas tran duty_p1 avg high1 from=$&ta to=$&tb
  meas tran duty_p2 avg high2 from=$&ta to=$&tb
  meas tran duty_p3 avg high3 from=$&ta to=$&tb
  meas tran duty_p4 avg high4 from=$&ta to=$&tb
  meas tran peak_p1 max v(p1) from=$&ta to=$&tb
  meas tran peak_p2 max v(p2) from=$&ta to=$&tb
  meas tran peak_p3 max v(p3) from=$&ta to=$&tb
  meas tran peak_p4 max v(p4) from=$&ta to=$&tb
  let peak = peak_p1
  foreach other peak_p2 peak_p3 peak_p4
    if $other < peak
      let peak = $other
    end
  end
  let swing = peak/vsup
  meas tran ion avg i(vdd) from=$&ta to=$&tb
  meas tran ioff avg i(vdd) from=1n to=4.5n
  let power_mw = -ion*vsup*1e3
  let off_current_ua = -ioff*1e6

  * gaps from each fall to the next phase's rise
  * The window starts inside a p1 pulse, so fall k of one phase pairs with rise k of the next.
  let tq = ta + 50p
  let pass = 1
  while pass <= 2
    let th = th50
    if pass = 2
      let th = 0.3*vsup
    end
    let gap = 1e-9
    let k = 1
    while k < cycles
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

  if bad > 0
    echo "error: a phase edge is missing at 2fLO $f2, no figures printed"
    quit 1
  end
  echo "flo_ghz = $&freq_ghz"
  echo "duty_p1 = $&duty_p1"
  echo "duty_p2 = $&duty_p2"
  echo "duty_p3 = $&duty_p3"
  echo "duty_p4 = $&duty_p4"
  echo "gap_ps = $&gap_ps"
  echo "gap30_ps = $&gap30_ps"
  echo "startup_ns = $&startup_ns"
  echo "off_current_ua = $&off_current_ua"
  echo "swing = $&swing"
  if $f2 = 2e9
    echo "power_mw = $&power_mw"
  end
end
.endc
.end
