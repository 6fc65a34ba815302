# Core: CCC-CG TIA and eight-switch mixer

The core holds the eight-switch passive mixer (`cells/mixer.sch`) and two CCC-CG TIAs (`cells/tia.sch`), one for I and one for Q, tied together in `spice/core.spice`. Everything below is a first cut at tt, 1.8 V, 27 C, simulated from the schematics. No other corner has been run.

## TIA

The stack follows Fig. 3 of "A Four-Phase Passive Mixer-First Receiver With a Low-Power Complementary Common-Gate TIA" (Section II-A). Each side has an nMOS common-gate device on top and a pMOS below it, both with their sources and bodies on the input node. The bodies are tied to the source because with the body at vss the nMOS needs vbn above 1.7 V, and a regular or body-at-vdd pMOS hardly conducts at 0.5 V Vsg. So both devices are lvt in their own wells (the nMOS in deep n-well).

| Device | Size | Reason |
|---|---|---|
| MN1, MN2 | nfet_01v8_lvt 32/0.5, nf = 8 | 6 uA/um at the g2 zero, above its g'' peak (g''mn about -22 mA/V^3) |
| MP1, MP2 | pfet_01v8_lvt 150/0.5, nf = 30 | 1.3 uA/um, below its g'' peak (g''mp about +22 mA/V^3) |
| RLN, RLP | 2.3 kohm to vdd, 2.8 kohm to vss | the smaller top load gives the nMOS the Vds it is short of |
| Rc, Cc | 20 kohm, 20 pF | RcCc = 0.4 us |
| Co, Rco | 9.1 pF, 30 kohm | output DC is the mean of the drains |

We sized for linearity as in Section IV-C of the paper, but with the two devices on opposite sides of their g'' zero: at the g2 zero g''mp is about -g''mn, so g3 nearly cancels while both devices push g2 the same way as vbp moves. The sizes came from a grid search on tabulated device currents at the real finger widths and drain voltages. vbn is a fixed 1.65 V (0.15 V below vdd).

A higher code lowers g2. Below the zero g2 is positive, and the baseband common mode with the step on is lower than without it. Above the zero it is higher.

### Calibration state

With `short` high the four Rc are shorted, so the gates sit on vbp and vbn, and the drains are switched to the rails (nMOS drains to vdd, pMOS drains to vss). The plan shorted the two nMOS drains to each other and the two pMOS drains to each other instead. We changed this because through the loads the branch current rises from 190 uA at the zero to about 700 uA at code 0, the stack falls into triode, and the common-mode shift changes sign again near code 9. A successive-approximation search that tests a code in that region goes the wrong way. With the drains on the rails there is one zero, and it sits 1.1 codes from where the drain-to-drain version put it.

The step injector is a pMOS source and an nMOS sink, each a 4:1 mirror from a resistor into a diode (about 35 uA into the diode). Both stay connected and are only steered (`src_p` high sends the source to inp, `snk_n` high sends the sink to inn). With `step_en` or `en` low the mirror gates are pulled to their rails and the resistors are opened.

### Power-down

With `en` low the bias buffers pull vbp to vdd and vbn to vss, so the stack is off. The Rco string is the one resistive path left between the loads, and an nMOS switch on `en` opens it. The injector is off through its own enable.

## Mixer

Eight nfet_01v8 switches (76/0.15, nf = 8) connect rfp and rfn to the four baseband nodes as listed in the plan. Each gate is driven from its phase through 0.62 pF and biased through 20 kohm from the return node `ret`. The bodies sit on `bbcm`, the mean of the four baseband nodes taken through 100 kohm each, because the gates reach 2.46 V.

While receiving, `ret` is `bbcm` plus 0.2 V from a 75 kohm and 183 kohm divider to vdd, which puts it 0.28 V above the baseband DC at rest and 0.25 V above it with the clocks running. That network draws 2.9 uA and returns it into the baseband nodes. While `mix_on` or `en` is low, the divider is opened and `ret` is pulled to vss, so the gates sit below the baseband DC and no current reaches the baseband nodes.

The RF-pin hold is a divider from vdd to vss on each pin (3.7 kohm up, 4.6 kohm down, with switches), on only while `en` is high and `mix_on` is low. It costs about 200 uA a pin during calibration and nothing otherwise.

Note that when the clocks start, the gate coupling capacitors dump charge into `ret`, which is then held only by 65 kohm. In an early bench run this lifted `ret` by 0.3 V for several hundred ns. The wake-up bench must show that this settles inside the time allowed for the mixer start.

## Results at tt

| Figure | Value | Deck |
|---|---|---|
| Branch current at code 34 | 194 uA | benches/tia_op.sp |
| g1 = gmn + gmp | 4.40 mS (2.33 + 2.07) | benches/tia_op.sp |
| Z_B at 5 MHz, a node | 137 ohm | benches/tia_op.sp |
| Differential gain at 5 MHz | 18.3 dB | benches/tia_op.sp |
| Input DC, output DC | 0.997 V, 0.968 V | benches/tia_op.sp |
| Vds nMOS, Vsd pMOS (Vdsat) | 0.32 V (0.14), 0.41 V (0.16) | benches/tia_op.sp |
| g2 zero | code 34.5 (vbp 0.445 V), one zero in 0 to 63 | benches/tia_op.sp |
| Step at each node at the zero | 29.6 mV | benches/tia_op.sp |
| CM shift per LSB near the zero | +29 uV a node, +116 uV for the sum of four nodes | benches/tia_op.sp |
| g2 per LSB near the zero | -0.30 mA/V^2 | benches/tia_op.sp |
| Output CM after the shorts open | within 10 mV in 0.053 us | benches/tia_op.sp |
| TIA supply current, en high, en low | 414 uA, 0.04 nA | benches/tia_op.sp |
| Rsw at the top of the p1 phase | 14.2 ohm | benches/rsw.sp |
| Switch Vgs on, Vgs off | 1.41 V, -0.12 V | benches/rsw.sp |
| Gate high, low; ret; bbcm | 2.46 V, 0.86 V; 1.24 V; 1.05 V | benches/rsw.sp |
| Largest Vgs, Vgd, Vgb | 1.47 V, 1.46 V, 1.42 V | benches/rsw.sp |
| RF hold level, tau of the 1 nF blocks | 0.979 V, 2.15 us (1.7 mV short of final at 14 us) | benches/rsw.sp |

g2 per LSB is derived from the shift as 2 g1 dV / v^2 with the g1 of the receive operating point, so it is an estimate. The gate of each switch presents about 0.12 pF, against the 0.1 pF in the clock budget.

## Open items

- Z_B is 137 ohm, not 110 ohm. The devices' gds (about 0.1 mS each at these Vds) raises the common-gate input impedance by about 1 + RL/ro, so g1 = 4.5 mS is not enough. Reaching 110 ohm needs about 5.7 mS (near 270 uA a branch with smaller loads, so about 0.5 mW more for both TIAs) or longer devices with new g'' sizing.
- The zero and the shift slope are known at tt only. At corners the current at code 0 and the zero position will move, and vbn may need a trim rule.
- The clock drivers of the bench reach the full gate level only in the last 80 ps of each 250 ps phase. Rsw depends on the real drivers.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Second g2 zero near code 9 | drains through the loads in calibration, stack in triode at high current | drains switched to the rails while `short` is high |
| First sizing put the g2 zero at 131 uA with both g'' positive (g3 = +105 mA/V^3) | derivative tables taken at 5 um fingers and equal Vds did not carry over to the real fingers and drain voltages | grid search on device tables at the real finger widths and drain voltages |
| Rsw read -38 ohm | clock feedthrough swamped a one-sided 5 mV reading, and the window sat on the gate's rising edge | signal applied with both signs and differenced, window moved to the top of the phase |
| `ret` 0.3 V high in the Rsw run | clocks started from an operating point with the phases at 0 | phases start at their mean through `.ic` |
| Output CM still drifting after 2 us | the bench's 1 uF input coupling held the input common mode | inputs keep only Csh for the settling run |
| Hold settled at 0.95 V with tau 2.43 us | switch on-resistance two to four times the estimate | switches widened, divider trimmed |
| Netlist error on a 0.15 um pfet_01v8_lvt | the kit has no lvt pMOS below L = 0.35 um | lvt pMOS switches use L = 0.35 |
