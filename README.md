# Bukira

Bukira is a quadrature mixer-first receiver front end in SKY130 for LO frequencies from 0.5 to 1 GHz, driven from a 100 ohm differential source. An eight-switch passive mixer with 25% clocks feeds two capacitor-cross-coupled complementary common-gate TIAs (CCC-CG), one for I and one for Q. At every wake-up a successive-approximation loop trims the pMOS gate bias of both TIAs until g2 = g'mp - g'mn crosses zero, because a residual g2 lowers the in-band IIP3. The loop reads g2 as the shift of the summed common mode of the four baseband nodes when a differential step is applied to them, with the TIA gates held on their bias.

```
 rfp,rfn ──> mixer (8 nMOS switches, Csh) ──> bbi±, bbq± ──> tia_i, tia_q ──> outi±, outq±
 (100 ohm)        ^ p1..p4      summed CM ──┤               ^ vbp    ^ vbn
 lo2p,lo2n ──> clockgen (CML ÷2, AND, drivers)              │        │
                  ^ lo_en                   v            buffer   buffer <── vbn pin
 clk (10 MHz) ──> bukira_cal <── cmp ── detector            ^
 mode, code_in    (SystemVerilog)        (SC integrator,   dac (6-bit string)
                  └─ code, short, step, az, sum, lo_en, mix_on, done
```

## Results

All figures come from the schematics (no layout is drawn yet), from the whole `signoff run signoff/bukira.toml` inside a clean-clone `.ci/run` on 2026-12-22, with the TIA of the third attempt and the vbn pin at 1.60 V. Rows with mismatch give the range over eight fixed seeds; the tt column of the other rows is the nominal sample. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Met | Bench |
|---|---|---|---|---|---|---|
| receive_tt, whole receiver calibrated by its own logic, LO 1 GHz | >= 16 dB | 17.10 dB (code 43) | | | yes | `receiver` |
| receive, the same at every corner | >= 16 dB | 17.10 dB | -23.0 dB | 12.2 dB | no | `receiver` |
| gain, LO 1 GHz and 0.5 GHz | >= 16 dB | 17.10, 17.37 dB | -23.0, -11.9 dB | 12.2, -41.2 dB | no | `receiver` |
| s11, LO 1 GHz and 0.5 GHz | <= -10 dB | -16.7, -17.8 dB | -10.00, -11.3 dB | -10.2, -12.8 dB | yes, see below | `receiver` |
| iip3 after calibration, 8 samples | >= +2 dBm | +1.6 to +7.8 dBm | -15.4 to -0.9 dBm | -6.9 to -6.4 dBm | no | `calibration` |
| iip3 at tt, nominal sample (stretch) | >= +6 dBm | +4.5 dBm | | | no, printed only | `calibration` |
| iip3 before calibration, 8 samples (printed only) | | -9.0 to -8.5 dBm | -8.1 to -7.7 dBm | -8.3 to -7.9 dBm | | `calibration` |
| cal_code, 8 samples | <= 2 LSB | 0 to 2 LSB | 2 to at least 6 LSB | 0 to 1 LSB | no | `calibration` |
| nf, estimate from .noise in the mixer's LTI equivalent | <= 7 dB | 5.35 dB | 4.75 dB | 5.83 dB | yes | `noise` |
| nf stretch | <= 5.5 dB | 5.35 dB | 4.75 dB | 5.83 dB | no, printed only | `noise` |
| wakeup, enable to done with the output common mode within 10 mV | <= 20 us | 16.95 us | 16.50 us | 16.89 us | yes | `receiver` |
| power, receiving at LO 1 GHz | <= 12 mW | 7.59 mW | | | yes | `receiver` |
| powerdown at ff_hot | <= 5 uA | | | 1.36 uA | yes | `powerdown` |
| stability_integrator | >= 60 deg | 66.3 deg | 63.8 deg | 63.0 deg | yes | `stability` |
| stability_vbp_buffer | >= 60 deg | 72.7 deg | 79.8 deg | 68.2 deg | yes | `stability` |
| stability_vbn_buffer | >= 60 deg | 95.8 deg | 127.4 deg | 92.4 deg | yes | `stability` |
| model, logic_bench, logic_reset, flow_* | | not built | | | open | |
| switch_resistance (own row) | <= 20 ohm | 12.5 ohm | 15.5 ohm | 12.9 ohm | yes | `rsw` |
| phase_gap (own row) | >= 0 ps | 18.8 ps | no figure | no figure | no | `clockgen` |
| clock_power (own row) | <= 8 mW | 4.46 mW | | | yes | `clockgen` |

The receiver works at typical: it wakes, calibrates itself to code 43 and receives with 17.1 dB of gain at LO 1 GHz. At ss_cold and ff_hot it does not yet: the clock generator's own bench sees no p1 edge at either extreme, and at ss_cold the bias buffers and the detector move too (the vbn buffer sits 52 mV below its pin, and the detector's decisions often disagree with the sign of the direct shift). The s11 row passes at every corner, but at ss_cold only by 0.002 dB and in a receiver whose gain is -23 dB, so it is no evidence of a working port match there; it will be judged again once the corners work. Three of the eight tt samples stop at code 42 and miss the IIP3 row by up to 0.4 dB. The rows not met, with their figures and reasons, are listed in `signoff/pending`.

## Getting started

Two commands set up and run everything on a fresh machine of this kind (Debian with the open-source chip tools and the sky130A PDK under `$PDK_ROOT`):

```
make receiver      # builds netlists and logic, runs the whole receiver at typical, LO 0.5 and 1 GHz
make check         # builds everything, installs pytest if missing, runs the tests and the whole sign-off
```

`make check` is the project's test command, and `.ci/run` calls it: it builds the netlists from the xschem cells, compiles and synthesises the logic, runs the known-answer and script tests with pytest, runs `signoff run signoff/bukira.toml` whole and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

Tools the project needs: ngspice 45 with XSPICE d_cosim and Icarus Verilog's libvvp, xschem, Icarus Verilog, Yosys with read_slang, Python 3 with pytest, GNU make, and `signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is where this first cut stands.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `tia`, `mixer`, `cg_*` (clock generator), `dac`, `bias_buffer`, `det_*` (detector) |
| `spice/` | hand-written upper levels: `core`, `clockgen`, `detector`, `bukira`, and the two forms of `bukira_logic` |
| `rtl/` | `bukira_cal.sv`, the search logic, and its d_cosim wrapper |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | Yosys script and the kit-cell netlist writer for the power-down bench |
| `signoff/` | `bukira.limits.toml` (a copy of the locked rows), `bukira.toml`, `pending` |
| `tests/` | known-answer test of the mixer equivalent, tests of the netlist writer, the planted fault |
| `doc/` | design notes per block, the design review table, the IIP3 attempts and the TIA sweep |

## Benches

Every bench is a plain ngspice deck that the sign-off tool runs at each corner of the locked configuration. The CPU time is one run at tt, one thread, measured with `signoff sim signoff/bukira.toml BENCH --corner tt --samples 0` under `time`: the receiver and calibration on 2026-12-22 (the receiver at LO 1 GHz), the others on 2026-12-21. The receiver and calibration decks keep ngspice's usual trtol of 7 (`set xtrtol=7`), which ngspice otherwise tightens to 1 for the whole circuit because the logic runs as XSPICE devices; each deck says what that moved.

| Bench | Figures | What it does | CPU a run at tt |
|---|---|---|---|
| `receiver` | `gain_db`, `s11_db`, `power_mw`, `wakeup_us` | whole receiver from enable: the logic in Icarus through d_cosim with kit buffers at its outputs, calibration with 2fLO quiet, 2fLO and a -40 dBm tone at LO + 5 MHz from the fixed done time through 1 nF blocks started discharged, 1.2 us of reception, phasors over the last 200 ns; run at LO 0.5 and 1 GHz | 9.3 min |
| `calibration` | `iip3_before_dbm`, `iip3_dbm`, `code_error_lsb` | one die: two-tone IIP3 at the reset code in restore mode, calibration, IIP3 at the found code (2 us Hann windows, the mixer held off so that its LTI equivalent alone drives the TIAs), then the open sweep in external test mode: the injector off, a balanced step from the bench, and a walk from the found code to the sign change of the summed baseband common-mode shift read on the four nodes beside the detector's decision; prints the bias error at each bit and flags codes 0 and 63 and a walk that ends without a sign change | 4.4 min |
| `noise` | `nf_db` | `.noise` on the transistor TIA in the extracted mixer equivalent, at the code of the g2 zero found by the calibration rule in the same run; an estimate, since ngspice has no periodic noise analysis | 3 s |
| `powerdown` | `current_ua` | enable low, clk running at 10 MHz, vbn driven through 10 kohm, the logic as its synthesised netlist on kit cells | 61 s |
| `stability` | `integrator_pm_deg`, `vbp_buffer_pm_deg`, `vbn_buffer_pm_deg` | loop gain of the integrator's OTA and of both bias buffers in their worse load | 4 s |
| `rsw` | `rsw_ohm` | on-resistance of one mixer switch with a real gate drive and the baseband DC, terminal-pair maxima | 101 s |
| `clockgen` | `gap_ps`, `power_mw` | clock generator at 2 GHz input with its switch-gate load | 15 s |

Outside CI, `make tia-sweep` runs `benches/tia_sweep.sp` (g2 and IIP3 against code in the extracted equivalent, recorded in `doc/tia_sweep.rst`), and `benches/tia_op.sp`, `benches/extract_equivalent.sp`, `benches/dac.sp`, `benches/detector.sp`, `benches/buffer_settle.sp` and `benches/step_balance.sp` are the block benches behind the design notes. Run them from `benches/`, whose `.spiceinit` gives them the sign-off tool's start-up settings (`ngbehavior=hsa`, which SKY130's models need); the figures recorded before 2026-12-22 came from plain ngspice and say so.

## Status

This is the first cut of every block, built and run at typical. The next stage closes the corners and mismatch, then draws the core in Magic Tcl and re-simulates it after extraction; the real-number model, the logic's own bench, reset test and OpenROAD flow, and the datasheet come last. Everything not met or not built is in `signoff/pending`, which CI prints.

A whole `bash .ci/run` in a fresh clone with an empty HOME took 20 minutes 49 seconds of wall time on eight cores on 2026-12-22, using 154 CPU-minutes in all, and ended in `SIGNOFF OPEN` with exit 0. CI runs on fewer cores: the first version of the benches needed about 230 CPU-minutes and did not finish within CI's two hours, which is why the calibration bench's open sweep now walks from the found code instead of sweeping 25 codes and both long benches keep ngspice's usual trtol (`doc/integration_failures.rst`).

Design notes for each block are in `doc/blocks/`, the review table of the plan in `doc/design_review.rst`, the TIA's IIP3 attempts in `doc/iip3_attempts.rst` and `doc/tia_sweep.rst`, and the failures met while putting the receiver together in `doc/integration_failures.rst`.
