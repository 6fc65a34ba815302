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

The figures below come from the runs named under the table. The whole receiver and every transistor bench of `signoff/bukira.toml` simulate the finger-merged extraction of the drawn core (capacitance only) and the schematics of the other blocks; `conversion` is the core alone, and `clockgen` drives the extracted core with its TIAs powered down. The TIA has its nMOS at 216/1 um, and the vbn pin is at 1.60 V at every corner. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C); the rows marked ff_lv_hot run ff_hot's models and temperature at 1.62 V.

| Row | Limit | tt | ss_cold | ff_hot | Met | Bench, run |
|---|---|---|---|---|---|---|
| core_gain, core alone, LO 1 and 0.5 GHz | >= 16 dB | 18.37, 18.48 dB | 18.10, 18.29 dB | 17.98, 18.05 dB | yes | `conversion`, C |
| receive_tt, whole receiver calibrated by its own logic, LO 1 GHz | >= 16 dB | 17.12 dB (code 45) | | | yes | `receiver`, C |
| receive, the same at every corner | >= 16 dB | 17.12 dB | 13.36 dB (code 20) | 17.20 dB (code 52) | no | `receiver`, C |
| gain, LO 1 and 0.5 GHz | >= 16 dB | 17.12, 17.96 dB | 13.36, 17.14 dB | 17.20, 17.51 dB | no | `receiver`, C |
| s11, LO 1 and 0.5 GHz | <= -10 dB | -13.6, -17.0 dB | -7.29, -13.4 dB | -15.7, -18.1 dB | no | `receiver`, C |
| gain_ff_lv_hot and s11_ff_lv_hot, LO 1 GHz (own rows) | >= 16 dB, <= -10 dB | | | 1.46 dB, -3.47 dB at 1.62 V | no | `receiver`, C |
| wakeup, LO 1 GHz | <= 20 us | 15.98 us | not reached: the output common mode still drifts 2.17 mV over the last 200 ns window, against the bench's 2 mV | 15.98 us | no | `receiver`, C |
| power, receiving at LO 1 GHz | <= 12 mW | 11.92 mW | | | yes | `receiver`, C |
| iip3 after calibration, 8 samples | >= +2 dBm | -0.89 to +0.69 dBm | -0.07 to +3.98 dBm | -7.78 to -6.41 dBm | no | `calibration`, C |
| iip3 at tt, nominal sample (stretch) | >= +6 dBm | -0.50 dBm | | | no, printed only | `calibration`, C |
| iip3 before calibration, 8 samples (printed only) | | -10.34 to -9.16 dBm | -4.96 to -4.04 dBm | -11.42 to -10.66 dBm | | `calibration`, C |
| cal_code, 8 samples | <= 2 LSB | 0 LSB from the balanced-step zero; 4 to 5 LSB below the TIA sweep's best-IIP3 code (50) | 0 to 1 LSB from the balanced-step zero; 5 to 6 LSB below the TIA sweep's best-IIP3 code (26) | 1 to 4 LSB from the balanced-step zero | no | `calibration`, C; best codes from `make tia-sweep` |
| nf, estimate from .noise in the mixer's LTI equivalent at the corner | <= 7 dB | 5.57 dB | 6.00 dB | 5.39 dB | yes | `noise`, C |
| powerdown at ff_hot | <= 5 uA | | | 1.40 uA, the logic's kit cells as schematic netlists: the running clock's share grows with the cells' layout and wire capacitance, which this leaves out, so a chip draws more | yes | `powerdown`, C |
| stability_integrator | >= 60 deg | 67.3 deg | 66.3 deg | 64.1 deg | yes | `stability`, C |
| stability_vbp_buffer | >= 60 deg | 71.5 deg | 76.6 deg | 68.4 deg | yes | `stability`, C |
| stability_vbn_buffer | >= 60 deg | 82.6 deg | 127.5 deg | 73.8 deg | yes | `stability`, C |
| switch_resistance (own row) | <= 20 ohm | 12.5 ohm | 15.5 ohm | 12.9 ohm | yes | `rsw`, C |
| phase_gap at 30% of the supply, 2fLO 2 and 1 GHz (own row) | >= 5 ps | 18.8, 12.8 ps | 54.5, 17.8 ps | 9.6, 8.3 ps | yes | `clockgen`, C |
| duty_p1 to duty_p4, 2fLO 2 and 1 GHz (own rows) | 0.20 to 0.25 | 0.189 to 0.226 | 0.134 to 0.216 | 0.206 to 0.230 | no | `clockgen`, C |
| clock_startup (own row) | <= 20 ns | 6.0 to 6.8 ns | not reached at 2 GHz, 8.3 ns at 1 GHz | 4.9 to 5.2 ns | no | `clockgen`, C |
| clock_power, 2fLO 2 GHz (own row) | <= 8 mW | 9.79 mW | | | no | `clockgen`, C |
| model, logic_bench, logic_reset, flow_* | | not built | | | open | |

Run C: one `bash .ci/run` in a clean clone of commit 5d1e8cd with only the shared documents beside it and an empty HOME, on 2026-12-23, which ran `signoff run signoff/core.toml` (SIGNOFF PASS: DRC and LVS clean, the planted layout fault caught) and `signoff run signoff/bukira.toml` (SIGNOFF OPEN), took 22.4 minutes on eight cores and printed 144.2 CPU-minutes. The extraction's capacitors are sorted, so every build simulates the same deck; before that, builds of the same sources gave 12.84 to 13.41 dB at ss_cold with LO 1 GHz (`doc/layout_failures.rst`). Mismatch rows give the range over eight fixed seeds; the other tt figures are the nominal sample. The calibration codes are 45 to 46 at tt, 20 to 21 at ss_cold and 52 to 55 at ff_hot.

The receiver receives at every sign-off corner, and at LO 0.5 GHz it meets the gain and S11 rows at all three. At ss_cold with LO 1 GHz the clock generator's phases reach only 0.79 of the supply into the drawn core, which costs about 4.7 dB of gain against the core alone and the port match. At 1.62 V the receiver does not receive at all except at ss, -40 C: at ff, 1.62 V, 85 C, where the own rows `gain_ff_lv_hot` and `s11_ff_lv_hot` hold it, it gives 1.46 dB and -3.47 dB of S11, and at tt, 1.62 V it gives under 3 dB at 85 and at -40 C. The clock generator now gives full-swing phases there, and the remaining cause is the TIA's bias: with vbn 20 mV below the supply both of its devices are in triode at ff, 1.62 V, 85 C (`doc/crossings.rst`, section "Whole receiver"). With the drawn core as its load the clock generator draws 9.79 mW at tt against the plan's 8 mW and its duty at tt with 2fLO of 2 GHz is 0.189 to 0.195, because the whole receiver has only about 0.1 mW left under 12 mW for faster drivers (`doc/clockgen_attempts.rst`, section "Third round"). The RF pins are held at the baseband DC by a replica of a TIA branch before the mixer starts, so the output common mode no longer rings after done. The noise and calibration benches derive the mixer's LTI equivalent at their own corner in the same run, with the clock generator's duty at that corner (`doc/blocks/equivalent.md`). The calibration's zero sits about two codes below the TIA's IIP3 window at tt (`doc/tia_sweep.rst`), so no tt sample reaches +2 dBm, and at ff_hot the on-chip step puts the found code 1 to 4 LSB from the open sweep's. The cal_code figures of 0 to 1 LSB at tt and ss_cold are distances from the zero of the balanced-step shift, the same large-signal measure that the loop uses; against the code of best IIP3 in the TIA sweep (50 at tt, 26 at ss_cold) the calibrated codes (45 to 46 and 20 to 21) are 4 to 6 LSB low, so the row is not met at tt and ss_cold either. The step still reads large-signal bending, and eight attempts with drain shorts that should make it read small-signal g2 are recorded in `doc/iip3_attempts.rst`, none adopted. Everything not met or not built is in `signoff/pending`, which CI prints.

## Layout

![core layout](doc/core_layout.png)

The core (both TIAs and the eight mixer switches with their gate capacitors, bias resistors and Csh) is drawn by `layout/core.tcl`, a Magic script that places the kit's device generators and wires them explicitly. The switches form a common-centroid array with I and Q interleaved, the matched TIA devices are interdigitated, and the capacitors are MIM arrays. `make layout extract` writes the GDS and a finger-merged extraction under `build/layout/` (neither is committed). `signoff/core.toml` holds the core alone to DRC, LVS and the core_gain row, with a planted layout fault (a phase line landed on the wrong switch) that LVS must catch. The notes are in `doc/blocks/core.md`, `doc/blocks/floorplan.md` and `doc/layout_failures.rst`.

## Getting started

Two commands set up and run everything on a fresh machine of this kind (Debian with the open-source chip tools and the sky130A PDK under `$PDK_ROOT`):

```
make receiver      # builds netlists and logic, runs the whole receiver at typical, LO 0.5 and 1 GHz
make check         # builds everything, installs pytest if missing, runs the tests and the whole sign-off
```

`make check` is the project's test command, and `.ci/run` calls it: it builds the netlists from the xschem cells, compiles and synthesises the logic, draws and extracts the core in Magic, runs the known-answer and script tests with pytest, runs `signoff run signoff/core.toml` and `signoff run signoff/bukira.toml` whole (side by side) and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR from either. `.ci/run` prints the CPU time of the whole run at its end.

Tools the project needs: ngspice 45 with XSPICE d_cosim and Icarus Verilog's libvvp, xschem, Magic and Netgen with the sky130A setup, Icarus Verilog, Yosys with read_slang, Python 3 with pytest, GNU make, and `signoff`, the sign-off command of this workplace. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is where the receiver stands.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `tia`, `mixer` (switches, gate networks, Csh), `mixer_bias` (bias return, RF-pin hold, local logic), `cg_*` (clock generator), `dac`, `bias_buffer`, `det_*` (detector) |
| `layout/` | `core.tcl` (the core in Magic), `extract.tcl` (finger-merged extraction), `render.py` (the picture) |
| `spice/` | hand-written upper levels: `core`, `clockgen`, `detector`, `bukira`, and two forms of `bukira_logic`: the RTL through d_cosim, and the synthesised netlist on kit cells for the power-down bench only (no clock tree and timing not closed: on transistors its code registers load a clock early, so it fails the search) |
| `rtl/` | `bukira_cal.sv`, the search logic, and its d_cosim wrapper |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | Yosys script, the kit-cell netlist writer for the power-down bench, the recorded-run script |
| `signoff/` | `bukira.limits.toml` and `core.limits.toml` (copies of the locked rows), `bukira.toml`, `core.toml`, `pending` |
| `tests/` | known-answer test of the mixer equivalent, tests of the netlist writer, the planted faults (`faults/`), the patches of the recorded runs (`runs/`) |
| `doc/` | design notes per block, the design review table, the attempts and sweeps, the crossings, the failure notes |

## Benches

Every bench is a plain ngspice deck that the sign-off tool runs at each corner of its configuration. The transistor benches of `signoff/bukira.toml` simulate the finger-merged extraction of the drawn core and the schematics of every other block. The CPU time is one run at tt, one thread, from `signoff sim CONFIG BENCH --corner tt -j 1` on 2026-12-22 on a shared machine, so it is indicative. For `conversion` it is the wall time of each run inside `signoff run signoff/core.toml -j 3`, over the three corners. The receiver and calibration decks keep ngspice's usual trtol of 7 (`set xtrtol=7`), which ngspice otherwise tightens to 1 for the whole circuit because the logic runs as XSPICE devices.

| Bench | Figures | What it does | CPU a run at tt |
|---|---|---|---|
| `receiver` | `gain_db`, `s11_db`, `power_mw`, `wakeup_us` | whole receiver from enable: the logic in Icarus through d_cosim with kit buffers at its outputs, calibration with 2fLO quiet, 2fLO and a -40 dBm tone at LO + 5 MHz from the fixed done time through 1 nF blocks started discharged, 1.2 us of reception, phasors over the last 200 ns; the wake-up figure fails while the common mode drifts by more than 2 mV between the last two windows; run at LO 0.5 and 1 GHz, and once more at ff_hot with 1.62 V for the own rows at that crossing | about 12 min at LO 1 GHz |
| `calibration` | `iip3_before_dbm`, `iip3_dbm`, `code_error_lsb` | one die: two-tone IIP3 at the reset code in restore mode, calibration, IIP3 at the found code (2 us Hann windows, the larger IM3 product, the mixer held off so that its LTI equivalent alone drives the TIAs), then the open sweep in external test mode: the injector off, a balanced step from the bench, and a walk from the found code to the sign change of the summed baseband common-mode shift; prints the bias error at each bit and the detector's error at each walked code | 2.2 min |
| `noise` | `nf_db` | `.noise` on the transistor TIA in the extracted mixer equivalent, at the code of the g2 zero found by the calibration rule in the same run; an estimate, since ngspice has no periodic noise analysis | 3 s |
| `powerdown` | `current_ua` | enable low, clk running at 10 MHz, vbn driven through 10 kohm, the logic as its synthesised netlist on kit cells, taken as their schematic netlists with no layout or wire capacitance for the running clock to charge, so a chip draws more | 7.7 to 9.3 min |
| `stability` | `integrator_pm_deg`, `vbp_buffer_pm_deg`, `vbn_buffer_pm_deg` | loop gain of the integrator's OTA and of both bias buffers in their worse load | 4 s |
| `rsw` | `rsw_ohm` | on-resistance of one mixer switch with a real gate drive and the baseband DC, terminal-pair maxima | 3.5 min |
| `clockgen` | `gap30_ps`, `duty_p1` to `duty_p4`, `startup_ns`, `power_mw` | clock generator from power-down at 2fLO of 2 and 1 GHz from the 100 ohm source, driving the extracted core with its TIAs powered down and the top level's phase wire | about 80 s (wall time beside seven other runs) |
| `conversion` (`signoff/core.toml`) | `gain_db` | the core alone from a 100 ohm source through 1 nF blocks, four 25% bench phases with real edges, vbp at the core's own g2 zero found in the same run, 2 pF loads; LO 0.5 and 1 GHz | 1.5 to 3.0 min extracted |

Outside CI, `make tia-sweep CORNER=tt` (also `ss_cold`, `ff_hot`) runs `benches/tia_sweep.sp` with the corner's models (recorded in `doc/tia_sweep.rst`), `make crossings` runs the block benches at the crossings of the specification's ranges (`doc/crossings.rst`), and `make comparator-offset-run` and `make sampling-instant-run` apply a patch from `tests/runs/` to a copy of the tree and run the calibration at tt (`doc/detector.rst`). `benches/tia_op.sp`, `benches/extract_equivalent.sp`, `benches/dac.sp`, `benches/detector.sp`, `benches/buffer_settle.sp` and `benches/step_balance.sp` are the block benches behind the design notes; run them from `benches/`, whose `.spiceinit` gives them the sign-off tool's start-up settings.

## Status

The receiver has been rebuilt for the corners: a new clock generator, sized since against the drawn core's phase load, a detector that samples once the common mode has settled, and a TIA with twice the nMOS width. At 1.62 V it receives only at ss, -40 C. The core is drawn in Magic, DRC and LVS clean, and its own sign-off passes. The blocks that still miss at a corner or a crossing, and the parts of the specification not built yet (the real-number model, the logic's bench, reset test and flow, the datasheet and two planted faults), are listed in `signoff/pending`.

CI runs on a machine that has eight cores today and may have only two, with a limit of 120 minutes, so the whole `.ci/run` is planned to 200 CPU-minutes and prints its CPU total at the end. The clean-clone run C printed 132.0 CPU-minutes, about 66 minutes of simulation on two cores. Most of it is in the seven receiver runs (10 to 15 CPU-minutes each) and the 25 calibration runs (2 to 3.3 each). The first try of the whole sign-off in CI was stopped at its two-hour limit; what was seen of it is in `doc/integration_failures.rst`.

Design notes for each block are in `doc/blocks/` and `doc/detector.rst`, the review table in `doc/design_review.rst`, the attempts in `doc/iip3_attempts.rst`, `doc/clockgen_attempts.rst` and `doc/gain_corners.rst`, the TIA sweep in `doc/tia_sweep.rst`, the crossings in `doc/crossings.rst`, and the failures met while putting the receiver together in `doc/integration_failures.rst` and `doc/layout_failures.rst`.
