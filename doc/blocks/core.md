# Core: CCC-CG TIA and eight-switch mixer

The core holds the eight-switch passive mixer (`cells/mixer.sch`) and two CCC-CG TIAs (`cells/tia.sch`), one for I and one for Q, tied together in `spice/core.spice`. Everything below is a first cut at tt, 1.8 V, 27 C, simulated from the schematics. No other corner has been run.

## TIA

The stack follows Fig. 3 of "A Four-Phase Passive Mixer-First Receiver With a Low-Power Complementary Common-Gate TIA" (Section II-A). Each side has an nMOS common-gate device on top and a pMOS below it, both with their sources and bodies on the input node. The bodies are tied to the source because with the body at vss the nMOS needs vbn above 1.7 V, and a regular or body-at-vdd pMOS hardly conducts at 0.5 V Vsg. So both devices are lvt in their own wells (the nMOS in deep n-well).

| Device | Size | Reason |
|---|---|---|
| MN1, MN2 | nfet_01v8_lvt 108/1, nf = 18 | 1.6 uA/um at the calibrated code, g1 of 4.9 mS at 176 uA |
| MP1, MP2 | pfet_01v8_lvt 500/1, nf = 100 | places the calibration's zero next to the IIP3 peak |
| RLN, RLP | 2.0 kohm to vdd, 2.4 kohm to vss | the smaller top load gives the nMOS the Vds it is short of |
| Rc, Cc | 20 kohm, 20 pF | RcCc = 0.4 us |
| Co, Rco | 9.1 pF, 30 kohm | output DC is the mean of the drains |
| Step mirrors | 4:1, about 50 uA into each diode | 45 mV a node at the zero |

We sized for linearity in the spirit of Section IV-C of the paper, but the IIP3 at -25 dBm is set by more than the gate derivatives. In the receive state the drains swing about eight times the input, and with the first cut (L = 0.5 um, drains on the rails in calibration) the IIP3 peak sat 14 codes above the g2 zero, at any vbn and any width we tried. Two changes close the gap. The channels are 1 um long, which weakens the drain terms, and the calibration keeps the drains on their loads, so the step sees the same drain swing as the signal. The widths then place the calibration's zero at 176 uA, 3 codes below the IIP3 peak, with g1 still above 4.4 mS. The loads are 0.8 of the first cut's, and the higher g1 makes up most of the gain. vbn stays at 1.65 V (0.15 V below vdd).

A higher code lowers g2. Below the zero the baseband common mode with the step on is lower than without it. Above the zero it is higher.

### Calibration state

With `short` high the four Rc are shorted, so the gates sit on vbp and vbn. The drains stay on their loads, as in the receive state. The first cut switched the drains to the rails instead, which gave a clean single zero but at drain voltages the receiver never sees, so the calibrated code (34) gave -5.4 dBm. With the loads the shift still has one zero in the DAC range at tt (code 41.8). Below the zero it stays negative, but near code 24 the stack is close to triode and the shift comes back to -2.2 mV a node. The search starts at code 32, where the sign is already right, and never tests a code below it at tt.

The step injector is a pMOS source and an nMOS sink, each a 4:1 mirror from a resistor into a diode (about 50 uA into the diode). Both stay connected and are only steered (`src_p` high sends the source to inp, `snk_n` high sends the sink to inn). With `step_en` or `en` low the mirror gates are pulled to their rails and the resistors are opened. The step is 1.6 times that of the first cut because the shift at 45 mV is not purely quadratic, and the extra fourth-order part moves the zero 2 codes closer to the IIP3 peak. The price is headroom: with the step on, the compressed nMOS is only 47 mV above its Vdsat at tt.

### Power-down

With `en` low the bias buffers pull vbp to vdd and vbn to vss, so the stack is off. The Rco string is the one resistive path left between the loads, and an nMOS switch on `en` opens it. The injector is off through its own enable.

## Mixer

Eight nfet_01v8 switches (76/0.15, nf = 8) connect rfp and rfn to the four baseband nodes as listed in the plan. Each gate is driven from its phase through 0.62 pF and biased through 20 kohm from the return node `ret`. The bodies sit on `bbcm`, the mean of the four baseband nodes taken through 100 kohm each, because the gates reach 2.46 V.

While receiving, `ret` is `bbcm` plus 0.2 V from a 75 kohm and 183 kohm divider to vdd, which puts it 0.28 V above the baseband DC at rest and 0.25 V above it with the clocks running. That network draws 2.9 uA and returns it into the baseband nodes. While `mix_on` or `en` is low, the divider is opened and `ret` is pulled to vss, so the gates sit below the baseband DC and no current reaches the baseband nodes.

The RF-pin hold is a divider from vdd to vss on each pin (3.7 kohm up, 4.6 kohm down, with switches), on only while `en` is high and `mix_on` is low. It costs about 200 uA a pin during calibration and nothing otherwise.

Note that when the clocks start, the gate coupling capacitors dump charge into `ret`, which is then held only by 65 kohm. In an early bench run this lifted `ret` by 0.3 V for several hundred ns. The wake-up bench must show that this settles inside the time allowed for the mixer start.

## Results at tt

TIA figures are from the reworked TIA (schematic, tt). The mixer rows (`benches/rsw.sp`) were taken with the first-cut TIA and have not been rerun, although the TIA input DC has risen from 0.997 V to 1.075 V.

| Figure | Value | Deck |
|---|---|---|
| Calibrated code, zero of the shift | 42, 41.8 (vbp 0.52 V), one zero in 0 to 63 | benches/tia_op.sp, benches/tia_sweep.sp |
| IIP3 at code 42, peak IIP3 | +4.5 dBm, +12.7 dBm at code 45 (window 41 to 48) | benches/tia_sweep.sp |
| Branch current at code 42 | 176 uA | benches/tia_op.sp |
| g1 = gmn + gmp | 4.89 mS (2.64 + 2.25) | benches/tia_op.sp |
| Z_B at 5 MHz, a node | 113 ohm | benches/tia_op.sp |
| Differential gain at 5 MHz | 17.8 dB | benches/tia_op.sp |
| Input DC, output DC | 1.075 V, 0.954 V | benches/tia_op.sp |
| Vds nMOS, Vsd pMOS (Vdsat) | 0.38 V (0.11), 0.65 V (0.12) | benches/tia_op.sp |
| Step at each node at the zero | 45.5 mV | benches/tia_op.sp |
| Margin over Vdsat with the step on, nMOS, pMOS | 47 mV, 305 mV | benches/tia_op.sp |
| CM shift per LSB near the zero | +452 uV a node, +1.81 mV for the sum of four nodes | benches/tia_op.sp |
| g2 per LSB near the zero | -2.3 mA/V^2 | benches/tia_op.sp |
| Output CM when the shorts open | moves 0.4 mV, never leaves the 10 mV band | benches/tia_op.sp |
| TIA supply current, en high, en low | 388 uA, 0.04 nA | benches/tia_op.sp |
| NF estimate at the calibrated code | 5.65 dB | benches/noise.sp |
| Rsw at the top of the p1 phase | 14.2 ohm | benches/rsw.sp |
| Switch Vgs on, Vgs off | 1.41 V, -0.12 V | benches/rsw.sp |
| Gate high, low; ret; bbcm | 2.46 V, 0.86 V; 1.24 V; 1.05 V | benches/rsw.sp |
| Largest Vgs, Vgd, Vgb | 1.47 V, 1.46 V, 1.42 V | benches/rsw.sp |
| RF hold level, tau of the 1 nF blocks | 0.979 V, 2.15 us (1.7 mV short of final at 14 us) | benches/rsw.sp |

g2 per LSB is derived from the shift as 2 g1 dV / v^2 with the g1 of the receive operating point, so it is an estimate. The gate of each switch presents about 0.12 pF, against the 0.1 pF in the clock budget. The attempts that led to this TIA are listed in `doc/iip3_attempts.rst`.

## Open items

- The step leaves the compressed nMOS 47 mV above Vdsat at tt. At ss, 1.62 V, -40 C it will likely enter triode, which moves the zero. The step, the loads or vbn may need a trim rule once the corners are run.
- The shift comes back to -2.2 mV a node near code 24. At other corners this bump may cross zero and give a second zero.
- The branch current at the calibrated code is 176 uA, below the 190 to 200 uA of the plan, and the gain is 0.5 dB below the first cut's.
- The shift per LSB is about 15 times that of the first cut (1.8 mV for the sum of four nodes), so the detector's integrator gain can come down. It was set for the first cut's 116 uV.
- MP1 and MP2 are 500 um wide at L = 1 um, so each input node carries a few pF more than before. The extracted mixer equivalent assumed the first cut's input.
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
