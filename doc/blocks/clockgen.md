# Clock generator

The clock generator turns the differential 2fLO input into the four 25% phases p1 to p4 that drive the mixer switches. The input is terminated in 100 ohm, AC-coupled into a CML buffer, and divided by two in a master-slave pair of CML latches. The master gives I and the slave gives Q, a quarter LO period later. Each of the four latch outputs is AC-coupled into its own converter (`cg_conv`), two inverters whose switching point follows the process because the first one holds its own input at its trip point through a feedback resistor. A third inverter gives the early signal, and a NOR gives its complement one gate later, which is the late copy of the opposite signal. Each AND gate starts its phase on a late input and ends it on an early one, so adjacent phases are kept apart by one NOR delay:

| Phase | Starts on (late) | Ends on (early) |
|---|---|---|
| p1 | I rising | Qb falling |
| p2 | Q rising | I falling |
| p3 | Ib rising | Q falling |
| p4 | Qb rising | Ib falling |

The converters invert three times, so each one takes the opposite latch output (the I converter reads the master's `in`).

## Ports

| Pin | Direction | Description |
|---|---|---|
| lo2p, lo2n | input | differential 2fLO, 1 to 2 GHz, AC-coupled on chip |
| p1, p2, p3, p4 | output | 0 to vdd phases at fLO |
| lo_en | input | high runs, low holds every phase low and turns every tail and converter off |
| vdd, vss | supply | 1.62 to 1.98 V |

The pins are those of the first cut, so the top level needs no change.

## Leaf cells

| Cell | Pins | Contents |
|---|---|---|
| cg_bias | lo_en vcm nbias en_b vdd vss | enable inverter, reference (vdd - Vgs) / 7 kohm into an 8/0.3 um diode, nbias pulled down in power-down |
| cg_input | lo2p lo2n vcm nbias ckp ckn vdd vss | 100 ohm termination, 0.1 pF couplers with 5 kohm to vcm, CML buffer of two reference units (16 um tail) with 1.6 kohm loads and a shared drop |
| cg_latch | dp dn ckp ckn qp qn nbias vdd vss | CML D-latch with lvt pairs, 1.5 reference units (12 um tail), 3 kohm loads, transparent while ckp is high |
| cg_kick | lo_en pull stop vdd vss | RC-delayed copy of lo_en; `stop` stays high for about 3 ns after lo_en rises, and a two-device stack pulls `pull` low while both are high |
| cg_conv | in en_b settle early late_b vdd vss | 72 fF coupler, 50 kohm feedback with a settle switch across it, two inverters of the same ratio with hvt headers (the second at 0.42 times the width), early inverter, late NOR |
| cg_and | a b y vdd vss | NAND2 and inverter, input b starts the phase |
| cg_driver | a y vdd vss | two-stage buffer, 60 um pull-up at L = 0.18 um and 26 um pull-down at the output |

The block has 130 MOSFETs.

## Design

Every CML tail mirrors one reference current, (vdd - Vgs) / 7 kohm of res_high_po_0p69, the same type as the loads. The swing is then a ratio of like resistors times vdd - Vgs, so it holds over the res corners and moves only with the supply and Vgs. The reference diode is 8 um wide, and every tail is a multiple of it. With the first 2 um diode its Vgs at ff, 1.62 V, 85 C was 0.935 V, which left too little of the supply across the reference, and the divider settled in its balanced state at 2fLO of 2 GHz. With the wide diode the latch outputs swing 0.24 V there, 0.29 V at ss_cold and 0.38 V at tt (scratch copy of the bench).

The latch pairs are lvt. At ss_cold with regular devices the tail node sat at 0.37 V, and lvt pairs lift it to about 0.45 V. The clock pair is 6 um wide so that 0.25 V of clock steers the whole tail at ff_hot, where a 3 um pair left the track pair conducting during hold and the divider decayed to its balanced state. The hold pair (3 um) is stronger than the data pair (2 um), because at ss_cold with a 1 GHz input the slow clock crossing let the slave's changing output flip the master's held state.

The divider is symmetric and starts from a known state. For about 3 ns after lo_en rises, `cg_kick` pulls the master's `in` low, which holds the divider in one state while the bias settles. The kick cannot act in power-down, because its stack has lo_en on one gate. The same `stop` signal closes a switch across each converter's feedback resistor, so each first inverter starts at its own trip point instead of charging the coupler through 50 kohm, and it holds every late signal low, so no phase can rise while the converters settle.

The two inverters of a converter have the same device ratio and the same headers, so the second one is biased at its own trip point and both work at full gain. The second one is 0.42 times as wide, which saves 0.15 mW at tt. The first one cannot shrink the same way, because at ff, 1.62 V, 85 C with 2fLO of 1 GHz its output then switched at irregular times. The devices are lvt (pMOS at L = 0.35 um) because regular inverters at ss_cold, 1.62 V and -40 C gave a gain near 1 at 1 GHz. They cost nothing in power-down, where their headers are off and their outputs are held at vss.

The non-overlap comes from the late NOR, whose pull-up (3.5 um) sets most of the gap, and from the output stage, whose 26 um pull-down ends a phase faster than the 60 um pull-up starts the next. The output pull-up is a regular device at L = 0.18 um. The hvt device used before rose so slowly into the drawn core's load at 1.62 V that the phases at ff, 1.62 V, 85 C peaked at 0.77 of the supply (attempts document, section "Third round: the drawn core as the load"). The regular device leaks about 5 nA a driver at ff_hot with its gate at vdd.

## Power-down

With lo_en low, nbias is pulled to vss and every tail is off, so the CML outputs rise to vdd. Each converter's headers are off and its two inverter outputs are held at vss, so every early signal is high and every late signal is low. Each AND gate sees one low input and every phase is held low. When lo_en rises, the late signals stay low until `stop` falls, so enabling cannot glitch a phase. Devices that are off in this state are hvt, have L of 0.18 um, or sit behind a header.

## Testbench

`benches/clockgen.sp` runs 2fLO of 2 GHz and then 1 GHz, each time from power-down with lo_en rising at 5 ns, and prints every figure once for each frequency. The 2fLO comes from the top level's source, 0 dBm from 50 ohm a side. The phases drive the drawn core itself, which the sign-off simulates as its extraction, so each phase carries its two switches with their coupling capacitors and gate resistors and the core's own phase and gate wiring. The core's TIAs are powered down, the switch channels and bodies sit at 1.0 V and the gate-bias return at 1.3 V. Each phase also carries the top level's 21 fF of wire. A phase that never reaches 90% of the supply prints a start-up of 1000 ns, which fails its row, and the bench still prints the other figures.

| Figure | Row | Bound |
|---|---|---|
| gap30_ps, fall of one phase to rise of the next at 30% of the supply | phase_gap | at least 5 ps |
| duty_p1 to duty_p4, time above half the supply over the LO period | duty_p1 to duty_p4 | 0.20 to 0.25 |
| startup_ns, lo_en to every phase above 90% of the supply | clock_startup | at most 20 ns |
| power_mw, at 2fLO of 2 GHz only | clock_power | at most 8 mW at tt |
| flo_ghz, gap_ps, off_current_ua, swing (lowest of the four phases' highest levels over the supply) | none | printed |

The gap is judged at 30% of the supply because the switches start to turn on at about 37% of the swing. A duty of 0.20 costs the mixer 1.6 dB of gain against 25%, from sin(0.2 pi) against sin(0.25 pi), and a duty above 0.25 overlaps adjacent phases. The start-up bound is 1% of the 2 us that the wake-up budget leaves for the mixer start.

## Results

All figures are from the schematic clock generator driving the extracted core, with the committed bench through `signoff sim signoff/bukira.toml clockgen --corner CORNER -j 1 --out build/sim_cg_CORNER`, one run at a time beside seven others on an eight-core machine.

| Figure | tt, 2 / 1 GHz | ss_cold, 2 / 1 GHz | ff_hot, 2 / 1 GHz |
|---|---|---|---|
| flo_ghz | 1.000 / 0.500 | 1.000 / 0.500 | 1.000 / 0.500 |
| duty_p1 to duty_p4 | 0.189 to 0.195 / 0.223 to 0.226 | 0.134 to 0.148 / 0.213 to 0.216 | 0.206 to 0.210 / 0.229 to 0.230 |
| gap_ps | 53.5 / 47.3 | 103.4 / 65.3 | 38.7 / 37.4 |
| gap30_ps | 18.8 / 12.8 | 54.5 / 17.8 | 9.6 / 8.3 |
| startup_ns | 6.8 / 6.0 | 1000 (not reached) / 8.3 | 5.2 / 4.9 |
| swing | 1.01 / 1.03 | 0.79 / 1.04 | 1.02 / 1.03 |
| power_mw | 9.79 | 6.32 | 12.92 |
| off_current_ua | 0.0006 | 0.0003 | 0.043 |
| wall time of the run | 77 s | 77 s | 77 s |

At tt the gap, start-up and duty at 2fLO of 1 GHz are met, and the duty at 2 GHz (0.189 to 0.195) and the power (9.79 mW against 8) are missed. At ff_hot every row is met. At ss_cold the gap and the 1 GHz figures are met, and at 2 GHz the phases reach only 0.79 of the supply, so the duty and the start-up are missed.

## Open points

- With the drawn core as the load, the drivers take about 7 mW at tt and the block 9.79 mW, against the plan's 8 mW, which assumed 0.1 pF a switch gate. The whole receiver leaves no room under its 12 mW for faster drivers, so the duty at tt with 2fLO of 2 GHz stays at 0.189 to 0.195. Every attempt that reached 0.20 there lost the gap at ff_hot (attempts document, section "Third round: the drawn core as the load").
- At ss_cold with 2fLO of 2 GHz the phases peak at 0.79 of the supply and the duty is 0.134 to 0.148. The causes of the first rounds still apply (late NOR slowest there, 2 GHz penalty), now with the heavier load.
- At the crossings the block misses the gap at ss, 1.98 V, -40 C (4.2 ps) and the duty at 2fLO of 2 GHz at ff, 1.62 V, 85 C (0.178), ss with low R and C (0.183) and ff with high R and C (0.199) (`doc/crossings.rst`). At ff, 1.62 V, 85 C the phases now reach the supply.
- The gap has no mismatch rows.
- With lo_en high and no 2fLO, the divider runs free at its own frequency and the converters pass it on at nearly full swing behind phases held low. In the receiver the LO is always present while lo_en is high; the calibration bench holds lo_en low (`doc/integration_failures.rst`).
