# Clock generator

The clock generator turns the differential 2fLO input into the four 25% phases p1 to p4 that drive the mixer switches. The input is terminated in 100 ohm, AC-coupled into a CML buffer, and divided by two in a master-slave pair of CML latches. The master gives I and the slave gives Q, a quarter LO period later. Source followers shift both latch outputs down by about 0.8 V, four mirror-load converters turn them into CMOS I, Ib, Q and Qb, and NAND gates with tapered inverter drivers form the phases:

| Phase | Logic | Starts on | Ends on |
|---|---|---|---|
| p1 | I and Qb | I rising | Qb falling |
| p2 | I and Q | Q rising | I falling |
| p3 | Ib and Q | Ib rising | Q falling |
| p4 | Ib and Qb | Qb rising | Ib falling |

The divider has no reset, so which 2fLO cycle p1 lands on is arbitrary, but the order p1, p2, p3, p4 is fixed by the wiring.

## Ports

| Pin | Direction | Description |
|---|---|---|
| lo2p, lo2n | input | differential 2fLO, 1 to 2 GHz, AC-coupled on chip, so any source common mode between the rails works |
| p1, p2, p3, p4 | output | 0 to vdd phases at fLO |
| lo_en | input | high runs, low holds every phase low and turns every tail off |
| vdd, vss | supply | 1.62 to 1.98 V |

## Leaf cells

| Cell | Pins | Contents |
|---|---|---|
| cg_bias | lo_en vcm nbias vdd vss | enable inverter, 85 uA reference (5 kohm and 2 kohm into a diode), pull-down of nbias in power-down |
| cg_input | lo2p lo2n vcm nbias ckp ckn vdd vss | 100 ohm termination, 0.1 pF couplers with 5 kohm to vcm, CML buffer (170 uA, 1.6 kohm loads, 1.6 kohm shared drop) |
| cg_latch | dp dn ckp ckn qp qn nbias vdd vss | CML D-latch, 130 uA, 3 kohm loads, transparent while ckp is high |
| cg_shift | ap an yp yn nbias vdd vss | two lvt source followers at 42 uA |
| cg_c2c | inp inn out lo_en nbias vdd vss | nMOS pair with pMOS mirror load (170 uA tail) and an output inverter, out follows inp |
| cg_and | a b y vdd vss | NAND2 and inverter, input b starts the phase |
| cg_driver | a y vdd vss | two-stage buffer, 30 um hvt pull-up and 12 um pull-down at the output |

Every tail is a multiple of the reference diode, at 42 uA for each micron of width (L = 0.3 um). The whole block has 102 MOSFETs.

## Sizing

The latch clock pairs sit under the data pairs, so the clock common mode must be well below the latch output common mode. We drop it by about 0.3 V in a resistor shared by both buffer loads, which costs no current. The latch runs at 130 uA with 3 kohm loads, giving about 0.4 V swing and about 50 ps time constants, enough for 2.4 GHz at tt.

The latch outputs sit between 1.35 and 1.8 V, which no CMOS gate can use directly. An nMOS pair with its gates there has its sources near 1 V and leaves no room for a pMOS mirror, because the kit's pFETs need about 1 V of gate drive at these sizes. The lvt source followers move the signals to about 0.65 to 1.0 V, where the mirror-load pair pulls its output to within 0.1 V of either rail.

The edges of the converter output node x are slow (about 7 V/ns), so the threshold of the output inverter sets the phase width. Its nMOS width (0.9 um in cg_c2c) is the duty trim. Going from 0.6 um to 0.9 um moved the duty from 26% to 21.7% and the gap at 0.5 vdd from -16 ps to +28 ps in the first bench. The first cut used 1.1 um (21%), which the whole receiver showed to be too narrow, because the switches turn on at about 37% of the driver swing; 0.9 um keeps the phases apart at 30% of the supply. Each phase must start on the input at the foot of the NAND stack, because that input also has to discharge the stack node. Mixing the stack positions between phases split the duties into 22% and 18% pairs. The drivers' pull-down is stronger than their pull-up, so each phase falls faster than the next one rises.

Each latch's cross-coupled pair is unbalanced on purpose (M6 is 5% wider than M7). The balanced state of a symmetric divider is an equilibrium, and in ngspice nothing else disturbs it.

## Power-down

With lo_en low, nbias is pulled to vss, every tail is off and the CML outputs rise to vdd. A small pFET in each converter holds x high, so all four CMOS signals are low, every NAND output is high and every phase is held low. Devices that are off in this state have L = 0.18 um (nFETs) or are hvt (pFETs). The bias resistors hang from a pFET switch with L = 0.18 um. Every other resistor carries no current once the tails are off.

## Results

All figures are from the schematic netlists, with benches/clockgen.sp at tt, 1.8 V, 27 C. The input is 0.316 V peak differential at the pins, 2 GHz, from 50 ohm a side. Each phase drives two switch gates, each a 0.5 pF cap_mim_m3_1 in series with the gate of an nfet_01v8 (W = 32 um, nf = 8, L = 0.15 um) with its source and drain at 0.9 V and 20 kohm of res_high_po to 1.2 V. The duty, gap and power rows are from the `clockgen` bench through `signoff sim` at tt after the duty trim moved to 0.9 um; the others are from the first cut.

| Figure | Value |
|---|---|
| freq_ghz | 1.000 |
| duty_p1, duty_p2, duty_p3, duty_p4 | 0.225, 0.232, 0.234, 0.227 |
| gap_ps (fall to next rise, at 0.5 vdd) | 18.8 |
| gap30_ps (at 0.3 vdd) | -0.7 |
| power_mw (vdd, load included) | 4.46 |
| startup_ns (lo_en to the first p1 above 0.9 vdd) | 6.0 |
| off_current_ua (lo_en low, from the transient) | 0.0003 |
| CPU time of the transient (30 ns, 1 ps step) | 12 s |

Two further runs were made with copies of the bench in a scratch folder. With a 2.4 GHz input at tt the divider still works (freq_ghz = 1.200, duties 0.192 to 0.202, gap_ps = 42.3, gap30_ps = 22.3, 4.95 mW). At ff, 1.98 V, 85 C the off current is 3.2 nA, and the block divides with duties near 0.185 and 6.4 mW. The ss, 1.62 V, -40 C division check has not been run.

## Open points

- Start-up takes 6 ns, about 12 input periods. Most of it is the reference and vcm settling (vcm charges the input couplers through 5 kohm). After the bias settles, the divider starts within a few periods.
- The phases are narrower than 25% (22.5% to 23.4%) because the gap comes from the phase width. At 30% of the supply they touch (-0.7 ps), just below where the switches turn on. The duty follows the converter inverter threshold closely, so it will move with corner. The ff_hot run already gives 18.5%.
- The start-up offset in the latch spreads the duties by about 1% between phases (10% offset gave 1.6%).
- Starting from a state other than the power-down state (lo_en dropping and rising again mid-cycle) has not been simulated.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| pFET-input converter on the latch outputs gave no usable current | pfet_01v8 conducts about 80 nA/um at 0.6 V of gate drive, and the latch swing is 0.45 V | lvt source followers and an nMOS-input mirror-load converter |
| Divider never started in a 30 ns transient | exactly symmetric latches sit in their balanced equilibrium | hold pair unbalanced by 5% |
| nbias and the clock common mode took about 10 ns to settle | 40 uA reference through 20 kohm, L = 0.5 um tails, 0.2 pF couplers on vcm | 85 uA reference, L = 0.3 um tails, 0.1 pF couplers |
| Phase pulses peaked near 1.7 V | NAND driving one 14 um inverter, converter at 60 uA | two-stage driver after the AND, converter tail raised to 170 uA |
| Duties split 22% and 18% between phase pairs | the starting input of the NAND sat at the top of the stack for two phases and at the foot for the others | starting input always at the foot |
