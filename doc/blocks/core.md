# Core: CCC-CG TIA and eight-switch mixer

The core holds the eight mixer switches with their gate networks and Csh (`cells/mixer.sch`) and two CCC-CG TIAs (`cells/tia.sch`), one for I and one for Q, tied together in `spice/core.spice`. The rest of the mixer (`cells/mixer_bias.sch`) sits beside the core in `spice/bukira.spice`. The core is drawn in Magic (see Layout below). Unless a figure says otherwise, everything below is a first cut at tt, 1.8 V, 27 C, simulated from the schematics.

## TIA

The stack follows Fig. 3 of "A Four-Phase Passive Mixer-First Receiver With a Low-Power Complementary Common-Gate TIA" (Section II-A). Each side has an nMOS common-gate device on top and a pMOS below it, both with their sources and bodies on the input node. The bodies are tied to the source because with the body at vss the nMOS needs vbn above 1.7 V, and a regular or body-at-vdd pMOS hardly conducts at 0.5 V Vsg. So both devices are lvt in their own wells (the nMOS in deep n-well).

| Device | Size | Reason |
|---|---|---|
| MN1, MN2 | nfet_01v8_lvt 216/1, nf = 36 | more g'mn, which keeps the calibration's zero at ff_hot out of triode (108/1 before, see "Conversion gain at the corners") |
| MP1, MP2 | pfet_01v8_lvt 800/1, nf = 160 | lifts the calibration's zero onto the IIP3 peak against the smaller step |
| RLN, RLP | 2.2 kohm to vdd, 2.7 kohm to vss | gain; the smaller top load gives the nMOS the Vds it is short of |
| Rc, Cc | 20 kohm; 20 pF on the nMOS, 29 pF on the pMOS | RcCc = 0.4 us and 0.58 us; the wide pMOS gate would take 17% of the swing from 20 pF |
| Co, Rco | 29 pF, 30 kohm | 0.97 of the drain swing into 2 pF; output DC is the mean of the drains |
| Step mirrors | 4:1, about 51 uA into each diode | 49 mV a node at the zero |

We sized for linearity in the spirit of Section IV-C of the paper, but the IIP3 at -25 dBm is set by more than the gate derivatives. In the receive state the drains swing about eight times the input, and with the first cut (L = 0.5 um, drains on the rails in calibration) the IIP3 peak sat 14 codes above the g2 zero, at any vbn and any width we tried. Two changes close the gap. The channels are 1 um long, which weakens the drain terms, and the calibration keeps the drains on their loads, so the step sees the same drain swing as the signal. That left the zero 3 codes below the IIP3 peak (attempt 1), and in the whole receiver the search stopped 2 codes below the zero, outside the +2 dBm window. Attempt 2 put the zero on the peak, but with a gain of only 16.8 dB.

The present sizes (attempt 3) raise the gain to 19.2 dB at the calibrated code and keep the zero on the peak. The zero falls where the nMOS that the step compresses comes close to triode, so longer loads alone only move it to a lower current. We lengthened both loads by 1.4 times and gave the nMOS its headroom back with a lower vbn (1.57 V) and a smaller step (0.7 times). The smaller step moves the zero down against the peak, and the wider pMOS (800 um) moves it back. The larger Co and the larger Cc of the pMOS add about 0.7 dB that costs no headroom.

A higher code lowers g2. Below the zero the baseband common mode with the step on is lower than without it. Above the zero it is higher.

### Calibration state

With `short` high the four Rc are shorted, so the gates sit on vbp and vbn. The drains stay on their loads, as in the receive state. The first cut switched the drains to the rails instead, which gave a clean single zero but at drain voltages the receiver never sees, so the calibrated code (34) gave -5.4 dBm. With the loads the shift still has one zero in the DAC range at tt (code 40.2). Below the zero it stays negative, but near code 30 the stack is close to triode and the shift comes back to -0.67 mV a node. The search starts at code 32, where the sign is already right.

In the whole receiver before the vbn level stage (`doc/low_supply.rst`), the vbn buffer sat 6 to 8 mV below its pin and the vbp buffer a few mV above the DAC. With the pin at 1.57 V that was enough to remove the zero near code 40, and the search settled on the bump's zero at code 25 (IIP3 -3.0 dBm). With the pin at 1.60 V the shift falls steadily through one zero between codes 43 and 44, and the search ends at 43 with +4.5 dBm (`calibration` bench at tt). The receiver benches drove the pin at 1.60 V until the level stage; its one setting is now 0.10 V through 10 kohm in every bench. The TIA figures below were taken with 1.57 V at the gates, which is where attempt 3 was sized.

The step injector is a pMOS source and an nMOS sink, each a 4:1 mirror from a resistor into a diode (about 51 uA into the diode). Both stay connected and are only steered (`src_p` high sends the source to inp, `snk_n` high sends the sink to inn). With `step_en` or `en` low the mirror gates are pulled to their rails and the resistors are opened. The step size trades the zero's place against headroom. A larger step moves the zero up against the IIP3 peak, because the shift is not purely quadratic, but it pushes the compressed nMOS toward triode. At 0.7 times attempt 2's current the compressed nMOS stays 63 mV above its Vdsat at the zero. Note that the source and the sink mirrors do not match exactly, so the step also carries a small common-mode current.

### Power-down

With `en` low the bias buffers pull vbp to vdd and vbn to vss, so the stack is off. The Rco string is the one resistive path left between the loads, and an nMOS switch on `en` opens it. The injector is off through its own enable.

## Mixer

Eight nfet_01v8 switches (76/0.15, nf = 8) connect rfp and rfn to the four baseband nodes as listed in the plan. Each gate is driven from its phase through 0.62 pF and biased through 20 kohm from the return node `ret`. The bodies sit on `bbcm`, the mean of the four baseband nodes taken through 25 kohm each, because the gates reach about 2.7 V.

While receiving, `ret` is `bbcm` plus about 0.4 V from a 33 kohm and 25 kohm divider to vdd, of which gate charge pumping takes back about 0.1 V once the clocks run. That network draws about 12 uA and returns it into the baseband nodes. The first cut used 75 and 183 kohm with 100 kohm to each baseband node, and in the whole receiver `ret` then took well over a microsecond to climb from vss after the mixer started, so the gain window saw underdriven switches (12 to 14 dB of conversion gain). The divider is now four times stiffer, `bbcm` is taken through 25 kohm from each node, and the pull-up switches are 4 um wide, so `ret` is within 0.1 V after about 0.3 us. While `mix_on` or `en` is low, the divider is opened and `ret` is pulled to vss, so the gates sit below the baseband DC and no current reaches the baseband nodes.

The RF-pin hold puts both pins at the baseband DC while `en` is high and `mix_on` is low, so that no charge moves into the 1 nF blocks when the switches join the pins to the baseband nodes. It is a quarter-size replica of one TIA branch (lvt nMOS 54/1 um on vbn, lvt pMOS 200/1 um on vbp, a quarter of the load) with its output `rcm` on the pins through two lvt pMOS switches of 64/0.35 um. The switches have their body on `rcm` in their own well, because with the body on vdd, or a regular pMOS at about 1 V of Vsg, the pins took tens of microseconds to charge. The replica draws about 40 uA during calibration and nothing otherwise. In the `rsw` bench as it stood before the level stage (vbn 1.60 V, vbp 0.50 V) the pins charged from 0 V to 1.045 V with a time constant of 1.17 us at tt, 0.92 us at ff_hot and 2.05 us at ss_cold, where they were still 12 mV short of their value at 20 us after 14 us. That bench's fixed vbp starved the replica at ss_cold; at the calibrated vbp there (0.27 V) a block run gave about 1.1 us and settled pins by 10 us. The replica sits 2 to 5 mV above the baseband DC, because its nMOS drain has no share of RLN (design review, cases H1 to H7). The first hold was a divider on each pin, which sat 80 mV below the baseband DC, and the common mode then rang for about 2 us after done (`doc/integration_failures.rst`).

Note that when the clocks start, the gate coupling capacitors dump charge into `ret`, which is then held only by 65 kohm. In an early bench run this lifted `ret` by 0.3 V for several hundred ns. The wake-up bench must show that this settles inside the time allowed for the mixer start.

### Split between the core and `mixer_bias`

The switches, their 0.62 pF gate capacitors, the 20 kohm gate resistors and the four Csh stay in `mixer` inside the core, because they are drawn with the TIAs. The bias-return generator, the body network that makes `bbcm`, the RF-pin hold and the local logic form `mixer_bias`, a leaf cell placed beside `xcore`. Only `ret` and `bbcm` cross the core's edge in addition to the pins, phases, biases, controls and supplies, and `mix_on` no longer enters the core. The devices and nets are the same as before the split. The `rsw` bench (`signoff sim signoff/bukira.toml rsw --corner tt`, schematic) printed the same figures before and after it, for example 12.455 ohm, a gate high of 2.6655 V and `ret` at 1.4523 V.

| `mixer_bias` port | Direction | Use |
|---|---|---|
| rfp, rfn | inout | RF-pin hold |
| bbip, bbin, bbqp, bbqn | inout | body network taps (25 kohm each) |
| ret | inout | gate-bias return to the core |
| bbcm | inout | switch body node in the core |
| mix_on, en | in | local logic |
| vbn, vbp | in | replica gates of the RF-pin hold |
| vdd, vss | supply | |

## Results at tt

TIA figures are from attempt 3 of the TIA (schematic, tt, vbn = 1.57 V), with MN at 108/1 um; they have not been rerun with MN at 216/1 um. These block runs were plain ngspice, without the `ngbehavior=hsa` setting that the sign-off tool uses and that `benches/.spiceinit` now gives; they have not been rerun with it, and at code 43 the two settings differ by about 6 dB in IIP3 (see `doc/integration_failures.rst`). The mixer rows (`benches/rsw.sp`) were taken with the first-cut TIA and have not been rerun, although the TIA input DC has since moved from 0.997 V to 1.008 V.

| Figure | Value | Deck |
|---|---|---|
| Calibrated code, zero of the shift | 40, 40.2 (vbp 0.50 V), one zero in 0 to 63 | benches/tia_op.sp, benches/tia_sweep.sp |
| IIP3 at codes 40, 39, 38; peak IIP3 | +10.2, +5.7, +2.8 dBm; +10.2 dBm at code 40 (window 38 to 44) | benches/tia_sweep.sp |
| Branch current at code 40 | 145 uA | benches/tia_op.sp |
| g1 = gmn + gmp | 4.44 mS (2.31 + 2.12) | benches/tia_op.sp |
| Z_B at 5 MHz, a node | 125 ohm | benches/tia_op.sp |
| Differential gain at 5 MHz, 2 pF loads | 19.2 dB (19.6 dB at code 39, 20.0 dB at code 38) | benches/tia_op.sp |
| Input DC, output DC | 1.008 V, 0.957 V | benches/tia_op.sp |
| Vds nMOS, Vsd pMOS (Vdsat) | 0.43 V (0.10), 0.57 V (0.09) | benches/tia_op.sp |
| Step at each node at the zero | 49 mV | benches/tia_op.sp |
| Margin over Vdsat with the step on, nMOS, pMOS | 63 mV, 187 mV | benches/tia_op.sp |
| CM shift per LSB near the zero | +260 uV a node, +1.04 mV for the sum of four nodes | benches/tia_op.sp |
| g2 per LSB near the zero | -0.95 mA/V^2 | benches/tia_op.sp |
| Output CM when the shorts open | moves 0.5 mV, never leaves the 10 mV band | benches/tia_op.sp |
| TIA supply current, en high, en low | 327 uA, 0.04 nA | benches/tia_op.sp |
| NF estimate at the calibrated code (attempt 2, not rerun) | 5.80 dB | benches/noise.sp |
| Rsw at the top of the p1 phase | 14.2 ohm | benches/rsw.sp |
| Switch Vgs on, Vgs off | 1.41 V, -0.12 V | benches/rsw.sp |
| Gate high, low; ret; bbcm | 2.46 V, 0.86 V; 1.24 V; 1.05 V | benches/rsw.sp |
| Largest Vgs, Vgd, Vgb | 1.47 V, 1.46 V, 1.42 V | benches/rsw.sp |
| RF hold level, tau of the 1 nF blocks | 0.979 V, 2.15 us (1.7 mV short of final at 14 us) | benches/rsw.sp |

g2 per LSB is derived from the shift as 2 g1 dV / v^2 with the g1 of the receive operating point, so it is an estimate. The gate of each switch presents about 0.12 pF, against the 0.1 pF in the clock budget. The attempts that led to this TIA are listed in `doc/iip3_attempts.rst`.

In the whole sign-off run of 2026-12-21, with the stiffer return network, the `rsw` bench read 12.5, 15.5 and 12.9 ohm at tt, ss_cold and ff_hot. The largest terminal pair was 1.67 V (Vgs) at tt and 1.88 V at ff_hot, inside the 1.8 V and 1.98 V limits.

## Layout

The core is drawn by `layout/core.tcl`, a Magic script that `make layout` runs in batch (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl`). It writes `build/layout/core.gds`, which is not committed. Every device size is set in the first lines of the script, copied from `cells/tia.sch` and `cells/mixer.sch`, so a resized TIA is redrawn by editing those lines and running `make layout` again. The devices come from the kit's generators (`magic::gencell_makecell sky130::...`) and the script draws all of the wiring itself. `doc/core_layout.png` is a picture of it, made by `layout/render.py`.

The outline is 1075 um wide and 388 um high (990 um before the nMOS was widened). A horizontal routing channel about 116 um high runs through the middle (y = 149 to 266 um). It holds one second-metal track a net, 77 tracks in all. The RF, baseband and supply tracks are 3 to 4 um wide, the phase tracks 2 um and the rest 0.6 um. Above the channel is row A with the eight pieces of the TIAs' pMOS. Below it is row B with, from west to east, the switch array, the eight gate resistors, the I TIA's small devices and resistors, the nMOS array and the Q TIA's small devices and resistors. Every device brings its terminals out as vertical first-metal stubs that land on their tracks with a via, so no two nets share a layer where they cross. Row B stubs keep 0.8 um clear of row A stubs, because both reach into the same channel.

The MIM capacitors form a field of columns over the west 860 um or so of the outline, devices and channel included. Row B is longer, and its east end (the Q TIA's small devices) has no capacitors over it. Each column is a stack of units from the kit's generator, one instance for each capacitor or part of one. The plates leave the stack on its west side, the bottom plate on third metal and the top plate on fourth metal, and vertical straps in the gap beside the column run to the tracks. The eight gate capacitors have a column of their own at the west end, centred on the channel, so the switch gates stay short. Their bottom plates sit on the phases, which the drivers hold, and their top plates on the gates (the plates were swapped in `cells/mixer.sch`, which changes nothing in simulation).

### Matched devices and bodies

The four pMOS (MP1 and MP2 of each TIA, 800/1 um) are split in two pieces of 80 fingers. Row A holds them in the order MP1 I, MP1 Q, MP2 I, MP2 Q, then the same mirrored, so every device has its centroid in the middle of the row and I and Q alternate. A dummy pMOS with every terminal on vdd stands at each end. Each piece has its own n-well, tied to its source through the guard ring, because the lvt pMOS has its body on its source.

The four lvt nMOS (216/1 um) are split the same way and placed in the same order in one deep n-well. Each piece has a p-well pocket of its own, parted from the next by a 2 um n-well wall, and its guard ring ties the pocket to its source. The two end pockets also hold a dummy with every terminal on that pocket's source. The n-well ring and walls are tied to vdd at both top corners and over every wall.

The eight switches are split in halves of four fingers, placed 1 3 2 4 5 7 6 8 and then mirrored, so the I switches (1, 2, 5, 6) and the Q switches (3, 4, 7, 8) alternate and each switch has its centroid in the middle. All sixteen halves and a dummy at each end (every terminal on `bbcm`) share one p-well pocket on `bbcm` in a deep n-well of their own. Small devices sit on the substrate (nMOS) or in their own n-well on vdd (pMOS), and every poly resistor has a guard ring on vss.

### Ports

Every port is a second-metal label at the end of its track on the west or east edge. The switch gates carry the labels `xmixer_g1p` to `xmixer_g4n`, the names that the benches probe once the core is extracted.

| Edge | Port | y (um) | Track width (um) |
|---|---|---|---|
| west, x = 0 | vss | 151.0 | 3 |
| | vdd | 154.5 | 3 |
| | rfp, rfn | 158.5, 163.0 | 4 |
| | p1, p2, p3, p4 | 166.5, 169.0, 171.5, 174.0 | 2 |
| | ret, bbcm | 184.6, 185.7 | 0.6 |
| | bbip, bbin, bbqp, bbqn | 188.5, 193.0, 197.5, 202.0 | 4 |
| east, x = 990 | outip, outin, outqp, outqn | 204.8, 205.9, 207.0, 208.1 | 0.6 |
| | vbp, vbn | 209.2, 210.3 | 0.6 |
| | short, src_p, snk_n, step_en, en | 211.4, 212.5, 213.6, 214.7, 215.8 | 0.6 |

### Wires inside the core

These lengths are printed by the script at the end of `build/layout/core.log`, for the upper level's wire loads. The track is second metal; the stubs to the devices are first metal; the capacitor straps are third metal (bottom plates) or fourth metal (top plates).

| Net | Track (second metal) | Stubs (first metal) | Capacitor straps |
|---|---|---|---|
| p1, p2, p3, p4 | 15, 17, 19, 7 um, 2 um wide | none | 192, 103, 17, 44 um of third metal |
| g1p to g4n | 163 to 197 um | 107 to 130 um | 0 to 97 um of fourth metal |
| rfp, rfn | 151, 136 um, 4 um wide | 110, 146 um | none |
| bbip, bbin | 882, 664 um, 4 um wide | 1149, 814 um | 153 + 42 um, 258 um |
| bbqp, bbqn | 931, 924 um, 4 um wide | 841, 868 um | 165 + 228 um, 258 um |
| outip, outin, outqp, outqn | 716, 603, 340, 286 um | 146 to 152 um | 258, 12, 271, 14 um |
| vbp, vbn | 665, 783 um | 590, 592 um | none |
| ret, bbcm | 202, 160 um | 462, 1050 um | none |

The baseband tracks are long because the pMOS row, which sets the baseband nodes' extent, spans the whole width. The extracted wiring capacitance of the main nets (merged extraction, below) is listed here. Most of the rest of a baseband node's or an output's capacitance lies between the two plates of its own MIM capacitors (about 0.9 to 1.3 pF beside each Cc and Co), so it adds to those capacitors rather than to the node.

| Net | To vss | Total |
|---|---|---|
| p1 to p4 | 7 to 20 fF | 92 to 126 fF |
| switch gates | 23 to 28 fF | 108 to 114 fF |
| rfp, rfn | 47, 51 fF | 219, 212 fF |
| bbip, bbin, bbqp, bbqn | 1.07 to 1.16 pF | 4.35 to 4.66 pF |
| outip, outin, outqp, outqn | 0.47 to 0.49 pF | 3.59 to 3.75 pF |
| vbp, vbn | 56, 49 fF | 265, 302 fF |
| ret, bbcm | 49, 83 fF | 123, 522 fF |

The outputs carry the bottom plates of Co, the high-impedance side of that capacitor, and those plates make much of their load to vss. Swapping Co's plates in `cells/tia.sch` (top plate on the output) would move it onto the drains.

### Checks and extraction

`signoff extract signoff/core.toml core` runs the LVS match in about a minute while drawing. `signoff run signoff/core.toml` judges the drawn core: DRC in the kit's KLayout deck and Magic's full rules, LVS, the wiring capacitance and the `core_gain` row from `benches/conversion.sp`.

Magic extracts one device a finger, 906 MOS devices for the core. `make extract` (`layout/extract.tcl`) flattens the GDS and extracts it again with `ext2spice merge aggressive`, which merges 827 fingers and leaves 79 MOS, 36 resistors and 264 MIM units in `build/layout/core_merged.spice`, with all wiring capacitance (about 36 pF in all). Both `signoff/core.toml` and `signoff/bukira.toml` take it through the `extracted` key, and the sign-off's pex check compares it with its own extraction. The merged devices carry `m`, so a mismatch sample draws one value for a whole merged device, as the schematic does for a device with many fingers.

The `conversion` bench drives the core alone from 100 ohm differential through 1 nF blocks, with four 25% phases (50 ps edges through 50 ohm), 2 pF loads, vbn from the level stage, its trim pin at 0.10 V through 10 kohm, and `mixer_bias` beside it. It first finds the core's own g2 zero: with `short` and `step_en` high and the mixer off, it walks vbp down from 0.75 V in 50 mV steps until the summed shift of the four baseband nodes turns negative, and then bisects ten times. It then runs 600 ns of reception at that vbp and takes the lower of the I and Q gains at 5 MHz IF over the last 200 ns.

### Results

The whole configuration was run with `signoff run signoff/core.toml -j 1` on the final layout and bench (15.6 CPU-minutes). DRC passed in both decks (zero errors in the kit's KLayout deck and in Magic's full rules), LVS matched (140 devices after merging, 25 ports), the pex check accepted the merged extraction, and the planted fault (`tests/faults/switch_gate_on_wrong_phase.patch`, MS3's gate landed on `g1p`) was caught by LVS. The verdict was FAIL only because `core_gain` is missed at ff_hot.

| Corner | LO | Schematic | Extracted | vbp at the core's zero, schematic and extracted |
|---|---|---|---|---|
| tt | 0.5 GHz | 17.58 dB | 17.49 dB | 0.5427 V, 0.5430 V |
| tt | 1 GHz | 17.55 dB | 17.40 dB | |
| ss_cold | 0.5 GHz | 17.61 dB | 17.46 dB | 0.3148 V, 0.3124 V |
| ss_cold | 1 GHz | 17.54 dB | 17.30 dB | |
| ff_hot | 0.5 GHz | 14.29 dB | 14.17 dB | 0.5834 V, 0.5855 V |
| ff_hot | 1 GHz | 14.22 dB | 14.06 dB | |

The extracted column is from that run (merged extraction). The schematic column is from `signoff sim signoff/core.toml conversion --corner CORNER --schematic --at flo=FLO`. Extraction costs 0.1 to 0.25 dB. At ff_hot the schematic already misses the 16 dB row by 1.7 dB, so the miss lies in the TIA at that corner (its loads are at their low end there), not in the layout. The miss came from the calibration's zero, which at ff_hot put the pMOS in triode. The nMOS is now 216/1 um and the layout was redrawn from that size, and the note "Conversion gain at the corners" gives the cause, the attempts and these figures with the new TIA:

| Corner | LO | Schematic | Extracted |
|---|---|---|---|
| tt | 1 GHz, 0.5 GHz | 18.54 dB, 18.59 dB | 18.37 dB, 18.48 dB |
| ss_cold | 1 GHz, 0.5 GHz | 18.36 dB, 18.46 dB | 18.11 dB, 18.29 dB |
| ff_hot | 1 GHz, 0.5 GHz | 17.99 dB, 18.02 dB | 17.98 dB, 18.05 dB |

The extracted column is from `signoff run signoff/core.toml -j 1` on the redrawn core (19.2 CPU-minutes), which ended in SIGNOFF PASS: DRC clean in both decks, LVS matched, pex accepted, `core_gain` met at every corner and LO, and the planted fault caught. The linearity at the calibrated code is worse with this TIA at tt (see "TIA sweep at three corners", Results).

One `conversion` run takes about 2.3 CPU-minutes on the merged extraction (tt, 1 GHz, `time signoff sim signoff/core.toml conversion --corner tt --at flo=1e9`, user time). The same run on Magic's one-device-a-finger extraction had not finished after 11 CPU-minutes and was stopped.

### The whole receiver on the drawn core

`signoff/bukira.toml` gives `core` its layout and the merged extraction, so every receiver bench now simulates the drawn core. One `receiver` run at tt and LO 1 GHz was timed on each netlist, back to back on the same loaded machine (`time signoff sim signoff/bukira.toml receiver --corner tt --at flo=1e9 -j 1`, with `--schematic` for the first column). The README's table gives 9.3 minutes for this bench, taken on a quieter machine, so only the ratio of these two CPU times means much.

| Figure | Schematic core | Drawn core (merged extraction) |
|---|---|---|
| gain_db | 17.10 dB | 15.99 dB |
| s11_db (port impedance) | -16.6 dB (117.7 + j27.1 ohm) | -12.5 dB (124.2 + j48.7 ohm) |
| power_mw | 7.59 mW | 8.97 mW |
| wakeup_us, code | 16.95 us, 43 | 16.98 us, 43 |
| CPU time (user) | 28.7 min | 24.2 min |

The drawn core costs 1.1 dB in the receiver, against 0.15 dB in the `conversion` bench, so `receive_tt` is missed by 0.01 dB at tt. The extra 0.77 mA of supply current is what about 100 fF more on each phase line costs at 1 GHz (C V^2 f), and the extraction shows about that much on each phase: its own wiring, the two switch gates' wiring behind the gate capacitors, and the coupling between neighbouring phase and gate tracks. The `conversion` bench drives the phases from ideal sources through 50 ohm with 50 ps edges and hardly notices this load, while the clock generator's drivers already reached the full gate level only late in each phase.

A side run supports this. With the `conversion` bench's drivers weakened to 200 ohm and 120 ps edges (an edited copy, not committed; tt, LO 1 GHz), the gain was 17.15 dB on the schematic and 16.75 dB on the drawn core, so the cost of extraction grew from 0.15 to 0.41 dB as the drive weakened.

### Open items of the layout

- The receiver lost 1.1 dB and 4 dB of S11 with the drawn core at tt, most likely through the phase-line load on the first-cut clock drivers. The rebuilt clock generator has wider drivers and its bench loads each phase with two drawn switches; with it the same receiver run (first-cut TIA, LO 1 GHz, tt) gave 16.55 dB and -13.15 dB of S11 (`doc/blocks/clockgen.md`). The drawn core's extra wiring on each phase is still not in the clock generator's own bench.
- The phase, RF and baseband ports sit on the west edge and the outputs, biases and controls on the east edge. The clock generator and `mixer_bias` have to be placed to suit, or the ports moved when the receiver is floorplanned.
- The baseband tracks run the full width of the pMOS row, up to 931 um of second metal 4 um wide. Resistance is not extracted (parasitics "c"), so its effect on the port match and noise is not in any figure yet.
- Antenna rules and density were not run.

## Open items

- The TIA gain at the calibrated code is 19.2 dB against the 21 dB that the receiver's 16 dB conversion-gain row needs, so that row will still be missed by about 2 dB at tt. Higher gain (up to 21.3 dB with MN at 162 um) put the zero on or below the lower edge of the IIP3 window. Closing the gap needs more headroom for the loads than the resistive stack gives at 1.8 V, for example a current source beside each load.
- Z_B is 125 ohm a node at the calibrated code (114 ohm at code 38), above the 110 to 120 ohm aimed at, and g1 of 4.44 mS is at the bottom of its range. The port match has to be rechecked in the receiver.
- The IIP3 window is 7 codes wide (11 in attempt 2) and two codes below the zero leave only 0.8 dB over the +2 dBm row. The window narrows as the gain rises.
- The step leaves the compressed nMOS 63 mV above Vdsat at tt. At ss, 1.62 V, -40 C it may enter triode, which moves the zero. The step, the loads or vbn may need a trim rule once the corners are run.
- The shift comes back to -0.67 mV a node near code 30, closer than in attempt 2. At other corners this bump may cross zero and give a second zero. At vbn = 1.55 V it did so at tt.
- The shift per LSB is about 9 times that of the first cut (1.04 mV for the sum of four nodes), so the detector's integrator gain can come down. It was set for the first cut's 116 uV.
- The detector's offset of +0.3 to +0.7 mV a node ended the receiver's search about one code below the true zero with attempt 1. Attempt 3 leaves room for two codes, but the offset itself is not fixed.
- MP1 and MP2 are 800 um wide at L = 1 um, so each input node carries a few pF more than before. The extracted mixer equivalent assumed the first cut's input, and the noise estimate has not been rerun.
- The clock drivers of the bench reach the full gate level only in the last 80 ps of each 250 ps phase. Rsw depends on the real drivers.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Second g2 zero near code 9 | drains shorted drain to drain in calibration, stack in triode at high current | drains switched to the rails while `short` is high (later replaced, see below) |
| First sizing put the g2 zero at 131 uA with both g'' positive (g3 = +105 mA/V^3) | derivative tables taken at 5 um fingers and equal Vds did not carry over to the real fingers and drain voltages | grid search on device tables at the real finger widths and drain voltages |
| Rsw read -38 ohm | clock feedthrough swamped a one-sided 5 mV reading, and the window sat on the gate's rising edge | signal applied with both signs and differenced, window moved to the top of the phase |
| `ret` 0.3 V high in the Rsw run | clocks started from an operating point with the phases at 0 | phases start at their mean through `.ic` |
| Output CM still drifting after 2 us | the bench's 1 uF input coupling held the input common mode | inputs keep only Csh for the settling run |
| Hold settled at 0.95 V with tau 2.43 us | switch on-resistance two to four times the estimate | switches widened, divider trimmed |
| Netlist error on a 0.15 um pfet_01v8_lvt | the kit has no lvt pMOS below L = 0.35 um | lvt pMOS switches use L = 0.35 |
| Calibrated code 34 gave IIP3 -5.4 dBm, against a window of codes 44 to 52 | drains on the rails in calibration, so the step saw no drain swing, while in receive the drain terms put the IIP3 peak 14 codes higher | drains kept on their loads, L = 1 um, wider devices, loads at 0.8, step 1.6 times |
| In side runs, vbn of 1.60 V or a smaller top load moved the only zero to code 24 to 26, above 300 uA | the shift's bump near code 24 rose above zero | vbn kept at 1.65 V and the load split kept near the first cut's |
| Output CM settling measure failed after the rework | the output common mode no longer leaves the 10 mV band when the shorts open | the bench reads the largest excursion and measures settling only beyond 10 mV |
| In the whole receiver at tt the search stopped at code 40 with IIP3 +1.7 dBm | the zero sat 0.8 codes above the lower edge of the IIP3 window in the TIA bench, the receiver's zero was a code lower, and the detector's offset stopped the search one code lower again | MP widened to 600 um, loads at 0.88, step current 1.25 times, which puts the zero on the IIP3 peak (attempt 2) |
| With MP at 700 um the shift had three zeros | the wider pMOS lifts the bump near code 24 above zero | MP kept at 600 um, where the bump stays at -1.4 mV |
| Longer loads at vbn = 1.65 V gave no gain, the zero moving to code 54 (80 uA) or, with RLP alone longer, to code 30 with both devices in triode | the zero falls where the nMOS compressed by the step nears triode, so the extra load drop moves it to a lower current | vbn lowered to 1.57 V and the step current cut to 0.7 times, MP widened to 800 um to keep the zero on the IIP3 peak (attempt 3) |
| At vbn of 1.55 V or below the only zero lay at codes 16 to 25, with both devices in triode under the step | the shift's bump rose above zero | vbn kept at 1.57 V |
| MN at 162 um gave 20.5 to 21.3 dB but put the zero 3 to 4 codes below the IIP3 peak, and the full step that lifted it left the nMOS 11 mV inside triode | the wider nMOS moves the zero down against the peak, and the step that moves it up costs nMOS headroom | MN kept at 108 um |
