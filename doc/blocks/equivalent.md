# Mixer LTI equivalent

The TIA inputs see the eight-switch mixer, the 100 ohm differential source and Csh on every baseband node. Each baseband node meets the source twice a period (bbip through rfp in p1 and through rfn in p3), so the single-ended four-path values of the paper's LTI model (gamma and Rsh in Section III of "A Four-Phase Passive Mixer-First Receiver With a Low-Power Complementary Common-Gate TIA") do not apply. We extract the equivalent instead, from an ideal-switch run, and use it for three things: the two-tone source of the calibration bench, the noise estimate and the TIA sweep.

## Extraction

`benches/extract_equivalent.sp` runs the eight switches as ngspice `S` switches (ron = Rsw, roff = 1 Gohm) on ideal 25% phases at 1 GHz, with 50 ohm a side, an ideal 9 pF on each node and a resistor from each node to ground. The source EMF is a tone at fLO + 5 MHz. Two copies of the mixer run side by side, one with 0.5/(2 g1) and one with 2/(2 g1) on every node, which brackets the TIA's own input. Phasors come from integrating against cos and sin over exactly one IF period (200 ns, which is also 201 RF periods), after 20 ns of settling.

For one baseband pair the deck fits a linear two-port at 5 MHz:

- baseband side, `vbb = H vs - Z iload` (differential Thevenin, vs is the source EMF),
- RF side, `irf = Y0 vs + K iload`.

Two loads fix all four complex numbers. H and Z are the equivalent. Y0 and K give the port impedance for any other load, and the deck prints it for G = 2 g1 a node and for the core's Z_B of 137 ohm a node. Rsw, the duty and Csh are `.param`s, and a second pass at Rsw + 4 ohm gives the slopes against Rsw.

Results at tt, Rsw = 14.2 ohm (the rsw bench), g1 = 4.4 mS, all from `benches/extract_equivalent.sp`:

| Figure | Value |
|---|---|
| H = V_oc / V_s | 0.904, -0.39 deg |
| Z_eq, differential | 261.6 - j8.7 ohm |
| Per node as R parallel C | 130.9 ohm, 8.13 pF |
| Norton transfer, H / Z_eq | 3.455 mS, +1.5 deg |
| Source's share of the open-circuit noise | 0.625 |
| Port impedance, G = 2 g1 a node | 108.4 - j11.9 ohm, S11 -23.1 dB |
| Port impedance, 137 ohm a node | 121.7 - j13.2 ohm, S11 -18.8 dB |
| Baseband voltage over V_s, G = 2 g1 a node | -7.53 dB |
| dH/dRsw, dR_node/dRsw | -2e-5 /ohm, 2.00 |

These sit close to the textbook limit of a long hold time: H is 2 sqrt(2)/pi = 0.900 of the EMF, and each node sees 100 ohm plus two switches (128.4 ohm) with 2.5 ohm of harmonic loss on top. The effective capacitance is 0.9 of Csh. The same deck with a 3 MHz tone gives the same R and Norton phase, and 7.6 pF, so Y_eq is not exactly G + jwC. The difference is far below what the gain, match or IIP3 can see.

## Bench model

`benches/mixer_equivalent.spice` holds `mixer_equivalent tone bbp bbn on`, which the calibration bench closes onto the baseband pairs of the real core. The core keeps its own Csh (the kit's MIM, 9.09 pF at 5 MHz), so the model adds only the rest: a floating Norton current gn x v(tone), a floating 2 x req, and the difference (ceq - csh)/2 between the nodes. That difference is negative (-0.48 pF). A negative capacitor on the open internal nodes would be unstable, so it is a current sensed on the core side and gated with the switch. Everything is floating, so the model draws no DC and no common-mode current. The 1.5 deg of Norton phase is dropped.

| Parameter | Default | Meaning |
|---|---|---|
| gn | 3.455 mS | Norton transfer, differential current over source EMF |
| req | 130.9 ohm | resistance a node |
| ceq | 8.13 pF | capacitance a node, Csh included |
| csh | 9.09 pF | the core's own Csh, subtracted |

v(tone) is the RF EMF written at baseband: an RF tone of EMF amplitude A at fLO + f is a tone of amplitude A at f.

## Known-answer test

`tests/test_mixer_equivalent.py` runs the decks in `tests/cases/` and the extraction deck with plain ngspice (no kit models, about 15 s in all).

| Check | Tolerance | Result |
|---|---|---|
| H against 2 sqrt(2)/pi, R a node against 100 + 2 Rsw | 2 %, 4 % | 0.904, 130.9 ohm against 128.4 ohm |
| Model defaults against the extraction | 1 % (2 % on ceq) | equal |
| Gain on G = 2 g1 a node: switched circuit, extraction, model (`kat_linear.sp`) | 0.1 dB and 3 deg | -7.520 dB +0.65 deg, -7.529 dB +0.64 deg, -7.529 dB -0.89 deg |
| Port impedance on G = 2 g1 a node, switched against two-port | 2 % | 108.2 - j12.0 ohm against 108.4 - j11.9 ohm |
| IIP3 with i = G1 v + G3 v^3 a node, G1 = 8.8 mS, G3 = -0.5 A/V^3, tones of -25 dBm at fLO + 3 and 4 MHz (`kat_cubic.sp`) | 1 dB from Eq. 12 | switched +1.25 dBm, model +1.33 dBm, closed form +1.55 dBm |
| Deck with failing measures (`kat_garbled.sp`), deck with a missing include (`kat_missing.sp`), missing deck | must raise | raise |

The closed form is the paper's Eq. 12 with g2 = 0 at the source of the equivalent (A^2 = (4/3)|G1/G3||1 + T|^3 with T = G1 Z_eq/2), referred to the EMF through |H| and to the power available from 100 ohm. The runner fails a deck on a non-zero exit, on any line with an error, a failed measure, an unavailable vector, nan or inf, and on a missing figure. Swapping the sign of gn or halving req in the model fails the linear case (both were tried on a copy).

## Noise estimate

`benches/noise.sp` is an estimate from .noise on the transistor TIA in the mixer's LTI equivalent, because ngspice has no periodic noise analysis. One tia instance sits between two floating resistors and the equivalent's capacitance on each node, with vbn from the level stage of `bias_buffer` (trim pin at 0.10 V through 10 kohm) and an ideal source for vbp. In the same run:

1. the code of the g2 zero is found by the calibration's rule (common-mode shift of the inputs between step on and step off, gates held, equivalent disconnected), from DC sweeps of vbp over the 64 codes, taking the code on the nearer side of the sign change,
2. Rsw is read at DC from a kit nfet_01v8 of the switch's size (76/0.15, nf = 8) with its gate at the corner's top-of-phase drive above the TIA input DC and its body 0.05 V above it,
3. the equivalent is extracted at that Rsw, the corner's Csh and the corner's phase duty by a second, ideal-switch circuit (section "At the corners"), and its resistance is split into the source's share and the rest.

The source's share counts the 100 ohm source in both sidebands of the LO, 2 |H|^2 x 100 / Re(Z_eq), which is the single-sideband figure of the I/Q receiver. The rest of Re(Z_eq) is Rsw and the source's noise folded from the LO harmonics. Both parts sit at 290 K. NF is the total output noise over the output noise of the source's share, at 5 MHz.

| Figure (schematic TIA, `noise` bench, `signoff sim signoff/bukira.toml noise --corner C -j 1`, 2026-12-24; its NF agrees with the sign-off run named in the README) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code used, g2 zero | 37 | 7 | 58 |
| Rsw, DC replica | 14.30 ohm | 15.42 ohm | 13.13 ohm |
| Duty, Csh | 0.1928, 9.09 pF | 0.1426, 10.20 pF | 0.2083, 8.04 pF |
| H, R a node | 0.946, 170.5 ohm | 0.972, 233.7 ohm | 0.937, 155.9 ohm |
| Source's share of the equivalent's noise | 0.526 | 0.406 | 0.564 |
| Noise temperature of the equivalent, read back | 290.0 K | 290.0 K | 290.0 K |
| Share of output noise: TIA, its four RL | 0.46, 0.17 | 0.34, 0.16 | 0.54, 0.19 |
| NF | 5.43 dB | 5.72 dB | 5.82 dB |

Every corner meets the 7 dB row. The 5.5 dB stretch is met at tt only. At ss_cold the clock generator's shorter phases into the drawn core (duty 0.1426) raise R a node and lower the source's share; at ff_hot the source's share is the largest, but the TIA's share of the output noise is too (0.54).

## TIA sweep

`benches/tia_sweep.sp` (`make tia-sweep`) gives g2 and IIP3 against code in the equivalent, with the tones of the calibration bench. The result and its reading are in `doc/tia_sweep.rst`. In short, at tt the shift's zero (code 37.0) is the only one in the DAC range, but it lies three codes below the window where IIP3 >= +2 dBm (codes 40 to 44), and IIP3 there is -2.8 dBm.

## Findings for other blocks, when the equivalent was first built

These were made on the first-cut TIA and its benches; the codes are on the DAC taps of then.

- The core's g2 zero moves with solver tolerance. tia_op.sp at default tolerances reads 34.5, and both benches here read 34.2 with reltol = 1e-6 (1e-5 in the sweep). The shift is a few uV on 1 V.
- In the receive state (drains on RL) the devices' own g2 = g'mp - g'mn has no zero. It comes closest near codes 29 and 30 (-0.07 mA/V^2) and is -0.9 mA/V^2 at code 34. A side run with the replicas' drains on the rails, as in the calibration state, puts the device zero at code 31. The calibration therefore nulls g2 at drain voltages that the receive state does not have.
- The calibration bench set `vtone = sqrt(800*10^(ptone/10))`, which treats dBm as watts, so its tones were 30 dB above the intended -25 dBm (EMF 1.59 V instead of 50 mV). The calibration and TIA sweep benches now carry the factor 1e-3.

## At the corners

The tt equivalent assumes exactly 25% phases. The clock generator gives less at LO 1 GHz (2fLO of 2 GHz, mean of the four phases at half the supply, into the drawn core): 0.1928 at tt, 0.1426 at ss_cold and 0.2083 at ff_hot ("Clock generator", section "Results"), which `benches/mixer_corner.spice` carries. The extraction table below and the comparison after it were made with the previous clock generator and its lighter bench load (0.2165, 0.1885 and 0.2045). Csh is the kit's MIM, 9.09 pF at tt, 10.20 pF with the high cap corner and 8.04 pF with the low one. Rsw from the rsw bench is 14.2 ohm at tt, 15.51 ohm at ss_cold and 12.94 ohm at ff_hot (`signoff sim signoff/bukira.toml rsw --corner C -j 1 --out build/sim_rsw`). A shorter on time lets each node see the source for less of the period, so R a node grows much as (50 + Rsw)/(2 d), and H grows towards sin(pi d)/(pi d).

Extraction with `benches/extract_equivalent.sp`, its `rsw`, `duty` and `csh` parameters set on a copy (plain ngspice, 4 to 7 s of CPU a run):

| Case | Rsw, duty, Csh | H | R a node | C a node | gn | Source's share |
|---|---|---|---|---|---|---|
| tt equivalent in use | 14.2, 0.25, 9.0 pF | 0.904 | 130.9 ohm | 8.13 pF | 3.455 mS | 0.625 |
| tt, real duty | 14.2, 0.2165, 9.09 pF | 0.929 | 151.4 ohm | 8.47 pF | 3.071 mS | 0.571 |
| ss_cold | 15.51, 0.1885, 10.20 pF | 0.947 | 176.9 ohm | 9.83 pF | 2.679 mS | 0.508 |
| ff_hot | 12.94, 0.2045, 8.04 pF | 0.940 | 158.3 ohm | 7.28 pF | 2.970 mS | 0.559 |

With these on the core's Z_B of 137 ohm a node, the port S11 moves from -18.8 dB to -13.4 dB at tt, -10.3 dB at ss_cold and -12.3 dB at ff_hot. That is the ideal-switch figure only. The s11 row is judged on the transistor receiver.

### Effect on the two figures

The NF is from the noise bench before and after the change (tt equivalent moved by its Rsw slope, against the equivalent extracted in the run). The IIP3 is from a copy of `benches/tia_sweep.sp` cut down to one code, with the corner files that `make tia-sweep CORNER=C` writes, at the calibration's codes 45, 20 and 52. The tt equivalent there is the model's defaults as the calibration bench uses them (csh stays 9.09 pF while the MIM beside it is the corner's). The corner's equivalent has the gn, req and ceq of the table above and csh set to the corner's MIM.

| Corner | NF, tt equivalent | NF, corner's | Error | IIP3, tt equivalent | IIP3, corner's | Error |
|---|---|---|---|---|---|---|
| tt | 5.08 dB | 5.32 dB | 0.24 dB | -4.43 dBm | -3.36 dBm | 1.08 dB |
| ss_cold | 4.46 dB | 5.15 dB | 0.69 dB | -8.37 dBm | -6.70 dBm | 1.67 dB |
| ff_hot | 5.18 dB | 5.43 dB | 0.25 dB | -3.51 dBm | -3.27 dBm | 0.24 dB |

Each one-code sweep took about 2 s of CPU. The IIP3 at those codes in this sweep (vbn of 1.60 V from an ideal source) is far from the calibration bench's, so only the difference counts here. Both errors exceed 0.2 dB at both extremes, so the equivalent has to be derived at the corner. At ss_cold part of the NF error is the old Rsw replica, whose fixed 1.41 V of gate drive read 13.3 ohm there instead of 15.5 ohm, and 15.8 ohm at ff_hot instead of 12.9 ohm.

### Derived in the run

The benches therefore extract the equivalent at their own corner. The extraction is a second circuit built with `circbyline` in the control section, of one baseband node under two loads (about 1 s of CPU). While one switch on an RF pin conducts the others on that pin are off, so each baseband node meets the source alone, and the differential pair is twice one node. Against the full two-copy deck it agrees within 1e-5 in H and R and 0.01% in C. It needs:

- Csh from the kit's MIM figures of the run (`sw_cap_mim_ca` and `sw_cap_mim_dw` for five 30 x 30 um units),
- the duty and the switch's top-of-phase Vgs (1.41, 1.28 and 1.83 V from the rsw bench) from a short table in `benches/mixer_corner.spice`, shared by both benches and keyed by the kit's thin-oxide thickness (`sw_tox_lv_corner`), which names the process corner, because neither the clock generator nor the mixer runs in these benches,
- Rsw from the DC replica (noise bench) or from the rsw bench's figure in the same table (calibration bench).

The table must follow the clock generator. At a crossing it gives the figures of the sign-off corner with the same process, whatever the supply and temperature. The effective on time of a real switch is also not its duty at half the supply, because the switch conducts from about 37% of the swing at tt and lower at ff_hot.

The calibration bench takes the same extraction before its first analysis and passes gn, req and ceq to both `mixer_equivalent` instances by `alterparam` and `reset`, with csh set to the kit's MIM. That was tried first on the cut-down sweep at ss_cold, where it gave the same IIP3 as the hand-set corner's values (-6.70 dBm, 1.8 s of CPU with the TIA run). In the calibration bench itself at tt (`signoff sim signoff/bukira.toml calibration --corner tt --samples 0 -j 1 --out build/sim_cal_tt`, nominal die, extracted core) it printed gn 3.071 mS, R 151.4 ohm and C 8.47 pF a node, as in the table, and gave an IIP3 of -9.40 dBm before and -1.63 dBm after calibration, found code 45 against a best code of 46. The same command at ss_cold and ff_hot (`--out build/sim_cal_ss_cold`, `build/sim_cal_ff_hot`) printed 2.679 mS, 176.9 ohm, 9.83 pF and 2.970 mS, 158.3 ohm, 7.28 pF, again as in the table, with an IIP3 of -5.73 and -0.28 dBm before and after calibration at ss_cold (code error 0) and -10.65 and -7.56 dBm at ff_hot (code error 3).

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| Figures of the first extraction pass could not be printed | `let` vectors live in the plot that is current, and the next run hides them | the pass at Rsw runs last, and values kept across analyses are made before the first one |
| Cubic known answer gave +13 to +15 dBm instead of +1.8 dBm | ngspice takes x^3 and pow(x, 3) as abs(x)^3, so the "cubic" was even | cubes written as products |
| Source resistor noise at 317 K with temp=16.85 | ngspice 45 takes a resistor's noise temperature as temp + 300.15 K | temp=-10.15, read back in the run as teq_kelvin |
| .noise gave no per-device contributions | they need the points-per-summary argument | `noise ... lin 1 f f 1` |
| TIA sweep could not read its DC sweeps | `.save` limited the plots to the phasor integrands | nodes that the sweep reads added to `.save` |
| Table of the sweep showed the code as every figure | `vector(64)` holds 0 to 63, not zeros | holders start as `vector(64)*0` |
| A measure past the end of the run gave 0 with no error | `meas integ` reports from=nan and no failure | the runner rejects nan, and `kat_garbled.sp` covers it |
| g2 zero at 34.5 in one deck and 34.2 in another | default DC tolerances against a uV shift | reltol 1e-6 (noise) and 1e-5 (sweep) |
| Negative extra capacitance in the bench model | Csh of the core exceeds the extracted ceq | gated current on the core side, not a capacitor on the open internal nodes |
| Figures of the in-run extraction were unknown after its run | the `let` values lived in the op plot, hidden by the extraction's plot | inputs held in vectors made before the first analysis |
| Noise bench's Rsw moved the wrong way at the corners | the replica's gate drive was a fixed 1.41 V | top-of-phase Vgs of the rsw bench for each process |
