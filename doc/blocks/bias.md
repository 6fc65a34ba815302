# DAC, bias buffers and detector

These blocks set the TIA gate biases and sense g2 for the calibration loop. The DAC and both buffers stay on while the receiver runs. The detector runs only during calibration. Every figure below comes from the schematic netlists at tt, 1.8 V, 27 C. No other corner has been run yet.

## DAC

`dac` is a string of 180 equal res_high_po_1p41 units (L = 2 um, 738 ohm each) from vdd down to an nMOS enable switch at the vss end. Fifteen units sit below tap 0, the 64 tap segments follow, and 101 units sit above the top tap. Every tap is then a ratio of vdd (tap k is (15 + k)/180 of vdd), so out = 0.15 V + code x 10 mV at 1.8 V whatever the sheet resistance. The taps sit this high because the g2 zero runs from about code 7 at ss_cold to code 58 at ff_hot with the vbn of the level stage below. The string draws 13.5 uA. The enable switch (W = 10 um) adds about 1.4 mV at code 0. A six-level tree of lvt nMOS switches (W = 1 um, L = 0.18 um) picks the tap, LSB first, with six local inverters for the complements. The output drives only the gate of the vbp buffer, so no current flows through the tree and its resistance only sets a few ns of settling.

| Pin | Direction | Description |
|---|---|---|
| code0 ... code5 | input | code, code0 is the LSB, CMOS levels |
| out | output | (15 + code)/180 of vdd, 0.15 V + code x 10 mV at 1.8 V |
| en | input | high turns the string on |
| vdd, vss | supply | |

## Bias buffers

`bias_buffer` holds two unity-gain five-transistor OTAs, and a level stage in front of the vbn one. The vbp buffer has an lvt pMOS pair (W = 320 um, L = 1 um) with its body on vdd, so body effect keeps the pair saturated at 0.10 V in, into a wide lvt nMOS mirror (160/2 um) whose low Vgs does the same. The vbn buffer has a regular nMOS pair (120/1 um) into an lvt pMOS mirror (320/2 um, wide so that its output reaches 0.1 V below a 1.62 V supply). Each tail is a mirror of a resistor-fed diode (8 uA from about 130 kohm of res_high_po_0p35): 30 units (about 200 uA) for vbp and 16 units (about 128 uA) for vbn. The currents are set by slew into 80 pF. A code step of 320 mV moves 26 pC into the four Cc, so a class-A stage needs about 100 uA of average current for that alone.

The TIA branch is one series path from vdd to vss, so the nMOS gate must move with the supply, or at 1.62 V the nMOS drain falls below its gate by more than a threshold. The level stage sets the vbn buffer's input, vbn_t, one TIA nMOS Vgs above a tap at 0.55 vdd + 0.45 Vpin. The tap is a divider of res_high_po_0p35 (450 and 550 um, about 1 Mohm) from vdd, through a pMOS switch that opens it in power-down, to the trim pin. A small OTA (lvt 8/1 um pair, 8/2 um lvt mirror, 4 uA tail) drives the gate of a replica of the TIA nMOS (lvt 8/1 um, body on its source, 8 uA) and holds the replica's source on the tap. The replica runs near the TIA's current density, so its Vgs follows the TIA's over supply, temperature and process, and the TIA input sits near 0.55 vdd + 0.05 V at the g2 zero at every corner. A 2 pF MIM capacitor on vbn_t is the level loop's dominant pole and keeps vbn_t still while the calibration step runs; the buffer of before then drives the gate line with its own feedback. With the replica loop driving the gate line directly, the search at tt ended four codes above the zero (`doc/low_supply.rst`). The trim pin's one setting is 0.10 V, driven through 10 kohm in every bench. The divider's current flows out of the pin, so the pin sources about 2 uA and its driver must sink it; an operating point of `bias_buffer` alone at tt puts the pin itself at 0.117 V.

A 0.5 kohm res_high_po link is placed between each output and the gate of its inverting device. It is the only path to that gate, so the stability testbench can inject across it from outside the cell. Its pole with the gate is above 100 MHz.

With en low the reference resistors and the divider are switched off, the tail gates are pulled to their rails, vbp_out is pulled to vdd by a 10 um pMOS, and vbn_out and vbn_t to vss by nMOS switches.

| Pin | Direction | Description |
|---|---|---|
| vbp_in | input | from the DAC, 0.15 to 0.78 V at 1.8 V |
| vbp_out | output | pMOS gate bias of both TIAs, vdd when off |
| vbn_in | input | trim pin, 0.10 V through 10 kohm; sets the tap at 0.55 vdd + 0.45 of its voltage and sources about 2 uA, which its driver must sink |
| vbn_out | output | nMOS gate bias of both TIAs, one replica Vgs above the tap, vss when off |
| en | input | high turns both buffers on |
| vdd, vss | supply | |

## Detector

The detector has two identical halves. Each is a switched-capacitor integrator (`det_integrator`) around a folded-cascode OTA (`det_ota`). The signal half has its four 1 pF sampling capacitors on the baseband nodes. The replica half has its inputs on vss and sees the same clocks, switch charge and auto-zero. The StrongARM comparator (`det_strongarm`) compares the two outputs, and `det_reference` supplies the 0.8 V reference that both halves track. The switches inject about 10 mV a cycle into each integrator, far more than the signal, and the replica cancels it.

In each half the plates sit on vref while sum is low and move to the summing node while sum is high. Each cycle therefore adds Cs x (V_nostep - V_step) a node to CF (167 fF). The ideal gain is 8 cycles x 4 x Cs/CF, which is 192 mV per mV of per-cycle shift. CAZ (2 pF) stores the OTA offset during az, while CF is emptied to vref. A 1.5 pF capacitor (CSG) from the summing node to vss caps the feedback factor while the plates are off the node, which keeps the loop above 60 degrees in that phase.

The OTA has a pMOS lvt input pair (120/0.5 um, 200 uA tail). Its folded branches carry 50 uA each, and its low-frequency gain is about 930. The closed-loop crossover is about 44 MHz while sum is high, so each transfer settles well inside the 50 ns before its sampling edge.

The comparator is a StrongARM with a minimum input pair. Its outputs drive identical inverter pairs and then a NAND latch. Set and reset go through these buffers because the latch's inputs load outp and outn unequally in its two states.

Control inputs are gated by det_en inside the cells. A hold latch keeps the integrator in auto-zero from power-down until the first az pulse. While det_en is low nothing switches, every bias is off, vref is discharged to vss, and each baseband node sees a fixed 1 pF to vref (at vss) plus switch junctions.

| Pin | Direction | Description |
|---|---|---|
| bbip, bbin, bbqp, bbqn | analog | baseband nodes, one sampling capacitor each |
| az | input | auto-zero, clocks 4 and 5 |
| sum | input | plates on the summing node while high |
| cmp_clk | input | comparator evaluates while high |
| cmp | output | high when the summed V_nostep - V_step is positive, held until the next cmp_clk |
| det_en | input | high powers the detector |
| vdd, vss | supply | |

The level above the leaf cells is `spice/detector.spice`.

## Results

All figures are from the schematic at tt, 1.8 V, 27 C. The testbench model of the TIA gate load (four gates, each with Cc = 20 pF to a 220 ohm node, through a 100 or 300 ohm short or 20 kohm) and of the baseband nodes (220 ohm and 9 pF) is built from ideal R and C.

The `benches/` rows below were run by hand with plain ngspice, before `benches/.spiceinit` gave those benches the sign-off tool's `ngbehavior=hsa`; they have not been rerun with it, except the `dac.sp` and `buffer_settle.sp` rows, which were rerun on the present cells with it.

| Figure | Value | Testbench |
|---|---|---|
| DAC out at codes 0, 32, 63 | 0.1513, 0.4711, 0.7808 V | benches/dac.sp |
| DAC LSB | 9.99 mV | benches/dac.sp |
| DAC worst INL, DNL (endpoint) | 0.0001, 0.0001 LSB | benches/dac.sp |
| DAC worst error against 0.15 V + code x 10 mV | 0.13 LSB | benches/dac.sp |
| DAC string current | 13.5 uA | benches/dac.sp |
| DAC source resistance at codes 0, 63 | 13.6, 47.2 kohm | benches/dac.sp |
| DAC string current with en low | 0.43 nA | benches/dac.sp |
| integrator_pm_deg (worse of sum high 109, sum low 66), after CSG became 1.5 pF | 66.3 deg | `stability` bench through signoff sim at tt |
| vbp_buffer_pm_deg (short 100 ohm 96, 300 ohm 100, released 75) | 74.8 deg | benches/stability.sp |
| vbn_buffer_pm_deg (short 100 ohm 91, 300 ohm 94, released 86, level stage 83) | 82.7 deg | `stability` bench through signoff sim at tt |
| vbp settling to 2.5 mV, 320 mV up and down, DAC driven | 315, 324 ns | benches/buffer_settle.sp |
| vbp settling to 2.5 mV, 10 mV up and down | 103, 110 ns | benches/buffer_settle.sp |
| vbn settling to 2.5 mV, 88 mV up and down (pin 0.10 to 0.32 V through 10 kohm) | 328, 320 ns | benches/buffer_settle.sp |
| vbn settling to 2.5 mV, 9 mV up and down (pin 0.10 to 0.122 V) | 162, 162 ns | benches/buffer_settle.sp |
| DAC, both buffers and the level stage, power | 0.71 mW | benches/buffer_settle.sp |
| DAC, buffers and level stage with en low: current, vbp_out, vbn_out | 36 nA, 1.8 V, 0 V | benches/buffer_settle.sp |
| Detector decisions at +40, -40, +10, -10, 0, +2000, -2000 uV a cycle | 1, 0, 1, 0, 0, 1, 0 (all as expected) | benches/detector.sp |
| Integrator difference per uV of per-cycle shift | 0.169 mV | benches/detector.sp |
| Integrator difference at +40, -40, 0 uV | -6.41, +7.09, +0.16 mV | benches/detector.sp |
| Decision threshold (per-cycle shift where cmp flips) | +0.94 uV | benches/detector.sp |
| Signal output swing at +2 mV and -2 mV a cycle | -276, +242 mV from 0.80 V | benches/detector.sp |
| Detector power, det_en high | 1.25 mW | benches/detector.sp |
| Detector current with det_en low and controls toggling | 25 nA | benches/detector.sp |

buffer_settle.sp also prints the settled step sizes. vbp_out steps by 311 mV for a 320 mV DAC step because the vbp buffer's loop gain is only 38. The DC error runs from +15 mV at 0.10 V to -6 mV at 0.73 V.

## Open items

- The DAC and buffers draw 0.70 mW against the plan's 0.4 mW for the buffers and 0.2 mW for the DAC (the DAC itself takes 24 uW). The tails are sized by class-A slew into 80 pF. A slew-boosted or class-AB stage would bring them back to about 0.2 mW each.
- The vbp buffer's loop gain of 38 compresses the range to about 0.116 to 0.725 V. The search is not affected, because it closes around the buffer. The range margin at the corners still has to be checked.
- The comparator has a minimum input pair and no offset cancellation. At tt without mismatch it resolves the 1.7 mV of a 10 uV shift. Its offset sigma under mismatch has not been simulated and will probably exceed the 3.4 mV that a 20 uV shift produces. A comparator auto-zero or preamplifier is likely needed before the mismatch runs.
- The detector takes 1.25 mW while calibrating.
- Each baseband node always carries the 1 pF sampling capacitor, on top of Csh.
- No corner, mismatch or power-down run at ff_hot has been made.

## Buffers that reach the supply (attempt, not adopted)

Findings R19 and R24 ask for a vbn buffer that reaches within 0.1 V of a 1.62 V supply, and a vbp buffer that follows down to 0.10 V at ss_cold. We tried two-stage Miller buffers for both: for vbn a 4/1 um nMOS pair (48 uA tail) into a 384/1 um lvt pMOS mirror and a 1024/1 um lvt pMOS common-source output with a 64 uA sink, and for vbp a 40/1 um lvt pMOS pair (16 uA) into a 40/1 um lvt nMOS mirror and a 960/1 um lvt nMOS output with a 192 uA pull-up. Each output device had the mirror's L and current density, and a regular-Vt switch in series cut its leakage in power-down.

On their own benches they met everything at tt, ss_cold, ff_hot and the five crossings (schematic; `stability` through `signoff sim` with vbp at 0.50 V and vbn at 1.55 V, and `benches/buffer_settle.sp` by hand):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vbp static error at 0.10 / 0.95 V | +0.64 / +0.16 mV | +0.59 / +1.52 mV | +1.06 / +0.18 mV |
| vbn static error at 1.30 / 1.55 V | -0.34 / -0.61 mV | -0.65 / -1.54 mV | -0.07 / -0.34 mV |
| vbp / vbn phase margin | 68.8 / 74.0 deg | 72.2 / 84.9 deg | 67.6 / 71.3 deg |
| vbp / vbn settling, 10 mV up | 65 / 74 ns | 82 / 76 ns | 55 / 72 ns |
| DAC and buffers, power | 0.70 mW | 0.44 mW | 1.04 mW |

Power-down current of the whole chip at ff_hot fell from 1.39 to 0.64 uA (`powerdown`). Inside the receiver, however, both bias lines rang together by up to 73 mV at a period of about 200 ns while the on-chip step ran, growing after each code change and settling within 1 mV once the step stopped. The calibration at tt then read code_error_lsb = 6 (one die, `signoff sim signoff/bukira.toml calibration --corner tt --samples 0`). The equal ringing on both lines points at coupling through the TIAs, whose gates meet the same input nodes through Cc. The stability bench's fixed 220 ohm input node does not show it, so a stability bench with the transistor TIA as the load comes first, then a lower closed-loop output impedance around 5 MHz. The five-transistor buffers stay. R19 is answered by the level stage, which puts vbn 0.11 V below the supply at ss_cold, where the buffer with its 320/2 um mirror still has a loop gain of 11 (`doc/low_supply.rst`).

The same work found why the integrator showed 15.3 degrees of phase margin at ff, 1.98 V, -40 C. The stability bench holds az low, so the integrator's hold latch, which only an az pulse clears, rested half-way in the operating point (az_i at 0.84 V there, 0.56 V at tt) and left the CF switch half off, a pole near 65 MHz in the feedback path. In operation the latch is cleared at the first az. The bench now puts the latch in its cleared state with a 1 kohm resistor on hold, which carries no current there. The integrator's margin reads 67.3 degrees at tt and 63.9 degrees at ff, 1.98 V, -40 C (`signoff sim ... stability`), and the planted fault with a 0.1 pF summing capacitor still reads 42.3 degrees at tt.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| vbp buffer 78 mV high at 0.10 V in | The pair went into triode, because the 20 um mirror diode sat at 0.6 V and the pair had its body on its source | Mirror 160/2 um, pair body on vdd, pair L = 1 um. Now +15 mV |
| Buffers settled in 750 ns (vbp) and 460 ns (vbn) after 320 mV | 120 uA tails slew 80 pF at 1.5 V/us, and the lvt pMOS pair at 1 uA/um had a gm/Id near 9 | Tails of 200 and 160 uA, vbp pair 320 um wide. Now 325 ns worst |
| Buffer loop could not be opened from a testbench | The inverting gate and the output were one net inside the cell | 0.5 kohm link to the gate. The testbench injects a current across it (a series voltage source by source transformation) and one into the output, and combines the two as in Middlebrook's double injection |
| Single-ended integrator drifted about 10 mV a cycle at zero shift | Charge of the plate switches, the same every cycle | Replica half with inputs on vss, compared by the StrongARM |
| Zero-shift residual of 11 mV (84 uV equivalent) | The OTA (80 uA tail) settled with a 26 ns time constant at a feedback factor of 1/27, so the signal half's step transients were still decaying at the sampling edges. Minimum plate switches made it worse | 200 uA tail, 120 um pair, 1 um plate switches. Residual now 0.16 mV |
| 37 degrees of phase margin with sum low | The feedback factor rises to about 0.8 with the plates off the summing node | CSG, 1 pF on the summing node, 63 degrees in the block bench. The sign-off run at tt then read 59.7 degrees, so CSG became 1.5 pF (66.3 degrees, `stability` bench at tt) |
| Loop-gain phase rose with falling gain when CSG returned to vref | CSG to vref closes a positive loop through the OTA's + input, since vref has 11 kohm behind it | CSG returned to vss |
| First decision after det_en lost 40% of its gain | At the first az the floating summing and feedback nodes, still near vss, pulled vref from 0.79 to 0.39 V. vref then recovered during the steps and the outputs drifted into the top rail | Hold latch keeps auto-zero on from power-down to the first az pulse. The reference runs at 40 uA (11 kohm source) |
| Comparator kept its last decision up to 3 mV | The NAND latch loaded outp and outn differently in its two states | Identical inverter pairs between the core and the latch |
| 2 mV decisions flipped | Kickback of the 4 um input pair onto the high-impedance integrator outputs cancelled the input difference during regeneration | Minimum input pair. An RC filter at the inputs (20 kohm, 0.5 pF) was tried and removed, because it slowed the OTA and raised the residual to 3 mV |
| Stability testbench gave meaningless phase | Loops that shared vref or the vbn source resistor coupled during simultaneous injection | One reference and one vbn resistor per loop |
| The search at tt ended four codes above the g2 zero, 1.3 dB of gain lost | The replica loop drove the TIA gate line itself, so the line answered the calibration step through the replica | Level stage apart, with 2 pF on its output, feeding the unity-gain buffer of before (`doc/low_supply.rst`) |
