# Clock generator

The clock generator turns the differential 2fLO input into the four 25% phases p1 to p4 that drive the mixer switches. The input is terminated in 100 ohm, AC-coupled into a CML buffer, and divided by two in a master-slave pair of CML latches. The master gives I and the slave gives Q, a quarter LO period later. Each of the four latch outputs is AC-coupled into its own self-biased inverter (`cg_conv`), whose switching point follows the process because a feedback resistor holds its input at its own trip point. A second inverter gives the early signal, and a third gives the complement one gate later, which is the late copy of the opposite signal. Each AND gate starts its phase on a late input and ends it on an early one, so the gap between adjacent phases is one gate delay by construction:

| Phase | Starts on (late) | Ends on (early) |
|---|---|---|
| p1 | I rising | Qb falling |
| p2 | Q rising | I falling |
| p3 | Ib rising | Q falling |
| p4 | Qb rising | Ib falling |

The hold pairs are symmetric. The divider leaves its balanced state because `cg_kick` pulls the master's `in` low for a few ns after lo_en rises, from a delay that is reset in power-down. The kick's `stop` signal also shorts each converter's feedback resistor, so the converters start at their trip points instead of charging 0.1 pF through 30 kohm.

## Status

The rebuilt block does not work yet. No corner gives steady phases on the bench, so no row has a figure. The attempts and what is left are in "Clock generator rebuild: attempts" (doc folder). The first cut passed its own bench at tt only, and gave no phases at ss_cold or ff_hot.

## Ports

| Pin | Direction | Description |
|---|---|---|
| lo2p, lo2n | input | differential 2fLO, 1 to 2 GHz, AC-coupled on chip |
| p1, p2, p3, p4 | output | 0 to vdd phases at fLO |
| lo_en | input | high runs, low holds every phase low and turns every tail and converter off |
| vdd, vss | supply | 1.62 to 1.98 V |

## Leaf cells

| Cell | Pins | Contents |
|---|---|---|
| cg_bias | lo_en vcm nbias en_b vdd vss | enable inverter, reference (vdd - Vgs) / 7 kohm of res_high_po_0p69, the loads' type, so every CML swing is a ratio of like resistors; nbias pulled down in power-down |
| cg_input | lo2p lo2n vcm nbias ckp ckn vdd vss | 100 ohm termination, 0.1 pF couplers with 5 kohm to vcm, CML buffer of six mirror units, 1.6 kohm loads, shared drop |
| cg_latch | dp dn ckp ckn qp qn nbias vdd vss | CML D-latch, lvt pairs, three mirror units, 3 kohm loads, transparent while ckp is high |
| cg_kick | lo_en pull stop vdd vss | RC-delayed copy of lo_en, a two-device stack that pulls `pull` low while lo_en is high and `stop` is still high |
| cg_conv | in en_b settle early late_b vdd vss | 72 fF coupler, inverter with 30 kohm feedback and a header, settle switch, early and late inverters |
| cg_and | a b y vdd vss | NAND2 and inverter, input b starts the phase |
| cg_driver | a y vdd vss | two-stage buffer, 30 um hvt pull-up and 12 um pull-down at the output |

## Power-down

With lo_en low, nbias is pulled to vss and every tail is off, so the CML outputs rise to vdd. Each converter's header is off and its x node is held at vss, so every early signal is high and every late signal low. Every AND gate then sees one low input and every phase is held low. Enabling cannot glitch a phase, because the early signals fall one gate before the late ones rise. Devices that are off in this state are hvt, have L of 0.18 um, or sit behind the header.

## Testbench

`benches/clockgen.sp` runs 2fLO of 2 GHz and then 1 GHz, each from power-down with lo_en rising at 5 ns, and prints each figure once per frequency. Each phase carries two switches as drawn in the core (0.62 pF cap_mim_m3_1 into nfet_01v8 76/0.15 with nf = 8, channel and body at 1.0 V, 20 kohm res_high_po_0p35 to 1.3 V) and the top level's 21 fF of wire. The drawn core adds about 100 fF a phase of its own wiring, which the bench leaves out. The 2fLO is 0 dBm from 50 ohm a side.

| Figure | Row | Bound |
|---|---|---|
| gap30_ps | phase_gap | at least 5 ps |
| duty_p1 to duty_p4 | duty_p1 to duty_p4 | 0.20 to 0.25 |
| startup_ns, lo_en to every phase above 90% of the supply | clock_startup | at most 20 ns |
| power_mw, at 2fLO of 2 GHz only | clock_power | at most 8 mW at tt |
| gap_ps, off_current_ua, flo2_ghz | none | printed |

A duty of 0.20 costs 1.6 dB of mixer gain against 25% (sin(0.2 pi) against sin(0.25 pi)), which is why the lower bound is there. The gap is judged at 30% of the supply because the switches start to turn on at about 37% of the swing.
