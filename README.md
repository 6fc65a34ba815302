# Bukira

Bukira is a quadrature mixer-first receiver front end in SKY130 for LO frequencies from 0.5 to 1 GHz, driven from a 100 ohm differential source. An eight-switch passive mixer with 25% clocks feeds two capacitor-cross-coupled complementary common-gate TIAs (CCC-CG), one for I and one for Q. At every wake-up a successive-approximation loop trims the pMOS gate bias of both TIAs until g2 = g'mp - g'mn crosses zero, because a residual g2 lowers the in-band IIP3. The loop reads g2 as the shift of the summed common mode of the four baseband nodes when a differential step is applied to them, with the TIA gates held on their bias.

```
 rfp,rfn ──> mixer (8 nMOS switches, Csh) ──> bbi±, bbq± ──> tia_i, tia_q ──> outi±, outq±
 (100 ohm)        ^ p1..p4      summed CM ──┤               ^ vbp    ^ vbn
 lo2p,lo2n ──> clockgen (CML ÷2, AND, drivers)              │        │
                  ^ lo_en                   v            buffer   level, buffer <── vbn trim pin
 clk (10 MHz) ──> bukira_cal <── cmp ── detector            ^
 mode, code_in    (SystemVerilog)        (SC integrator,   dac (6-bit string)
                  └─ code, short, step, az, sum, lo_en, mix_on, done
```

## Results

The figures below come from the runs named under the table. The whole receiver and every transistor bench of `signoff/bukira.toml` simulate the finger-merged extraction of the drawn core (capacitance only) and the schematics of the other blocks; `conversion` is the core alone, and `clockgen` drives the extracted core with its TIAs powered down. The TIA has its nMOS at 216/1 um. The vbn trim pin is at 0.10 V through 10 kohm at every corner and in every bench: a level stage in `bias_buffer` puts the TIA's nMOS gates one replica Vgs above a tap at 0.55 vdd + 0.45 of the pin voltage, so the TIA's input sits near 0.55 vdd + 0.05 V at every supply, temperature and process, and the pin sources about 2 uA, so its driver must sink that current. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C); the rows marked ff_lv_hot run ff_hot's models and temperature at 1.62 V.

| Row | Limit | tt | ss_cold | ff_hot | Met | Bench, run |
|---|---|---|---|---|---|---|
| core_gain, core alone, LO 1 and 0.5 GHz | >= 16 dB | 18.94, 19.04 dB | 19.97, 20.12 dB | 18.05, 18.13 dB | yes | `conversion`, D |
| receive_tt, whole receiver calibrated by its own logic, LO 1 GHz | >= 16 dB | 17.32 dB (code 37) | | | yes | `receiver`, D |
| receive, the same at every corner | >= 16 dB | 17.32 dB | 13.64 dB (code 10) | 17.20 dB (code 59) | no | `receiver`, D |
| gain, LO 1 and 0.5 GHz | >= 16 dB | 17.32, 18.14 dB | 13.64, 16.93 dB | 17.20, 17.59 dB | no | `receiver`, D |
| s11, LO 1 and 0.5 GHz | <= -10 dB | -13.9, -17.2 dB | -7.46, -13.1 dB | -15.7, -18.2 dB | no | `receiver`, D |
| gain_tt_lv_hot and s11_tt_lv_hot, LO 1 GHz (own rows) | >= 16 dB, <= -10 dB | 15.11 dB, -10.06 dB at 1.62 V, 85 C | | | gain no, S11 yes | `receiver`, D |
| gain_ff_lv_hot and s11_ff_lv_hot, LO 1 GHz (own rows) | >= 16 dB, <= -10 dB | | | 14.75 dB, -11.56 dB at 1.62 V | gain no, S11 yes | `receiver`, D |
| wakeup, LO 1 GHz | <= 20 us | 15.98 us | 15.98 us | 15.98 us | yes | `receiver`, D |
| power, receiving at LO 1 GHz | <= 12 mW | 11.93 mW | | | yes | `receiver`, D |
| iip3 after calibration, 8 samples | >= +2 dBm | -2.11 to +1.63 dBm | -2.53 to +4.56 dBm | -1.82 to +1.27 dBm | no | `calibration`, D |
| iip3 at tt, nominal sample (stretch) | >= +6 dBm | -0.23 dBm | | | no, printed only | `calibration`, D |
| iip3 before calibration, 8 samples (printed only) | | -8.74 to -7.35 dBm | -13.04 to -9.64 dBm | -12.25 to -11.86 dBm | | `calibration`, D |
| cal_code, 8 samples | <= 2 LSB | 0 to 1 LSB from the balanced-step zero; 2 to 5 LSB below the TIA sweep's best-IIP3 code (41) | 1 to 6 LSB from the balanced-step zero | 0 to 2 LSB from the balanced-step zero; 2 to 5 LSB below the TIA sweep's best-IIP3 code (62) | no | `calibration`, D; best codes from `make tia-sweep` |
| nf, estimate from .noise in the mixer's LTI equivalent at the corner | <= 7 dB | 5.43 dB | 5.72 dB | 5.82 dB | yes | `noise`, D |
| powerdown at ff_hot | <= 5 uA | | | 1.47 uA, the logic's kit cells as schematic netlists: the running clock's share grows with the cells' layout and wire capacitance, which this leaves out, so a chip draws more | yes | `powerdown`, D |
| stability_integrator | >= 60 deg | 67.3 deg | 66.3 deg | 64.1 deg | yes | `stability`, D |
| stability_vbp_buffer | >= 60 deg | 71.5 deg | 76.6 deg | 68.4 deg | yes | `stability`, D |
| stability_vbn_buffer, worse of the buffer's loads and the level stage | >= 60 deg | 82.7 deg | 90.7 deg | 79.3 deg | yes | `stability`, D |
| switch_resistance (own row) | <= 20 ohm | 12.5 ohm | 16.0 ohm | 13.0 ohm | yes | `rsw`, D |
| phase_gap at 30% of the supply, 2fLO 2 and 1 GHz (own row) | >= 5 ps | 18.8, 12.8 ps | 54.5, 17.8 ps | 9.6, 8.3 ps | yes | `clockgen`, D |
| duty_p1 to duty_p4, 2fLO 2 and 1 GHz (own rows) | 0.20 to 0.25 | 0.189 to 0.226 | 0.134 to 0.216 | 0.206 to 0.230 | no | `clockgen`, D |
| clock_startup (own row) | <= 20 ns | 6.0 to 6.8 ns | not reached at 2 GHz, 8.3 ns at 1 GHz | 4.9 to 5.2 ns | no | `clockgen`, D |
| clock_power, 2fLO 2 GHz (own row) | <= 8 mW | 9.79 mW | | | no | `clockgen`, D |
| model, logic_bench, logic_reset, flow_* | | not built | | | open | |

Run D: one `bash .ci/run` in a clean clone of commit 5c94615 with only the shared documents beside it and an empty HOME, on 2026-12-24, which ran `signoff run signoff/core.toml` (SIGNOFF PASS: DRC and LVS clean, the planted layout fault caught) and `signoff run signoff/bukira.toml` (SIGNOFF OPEN), took 38.1 minutes on eight cores while four receiver runs of the crossings shared the machine, and printed 190.1 CPU-minutes. Mismatch rows give the range over eight fixed seeds; the other tt figures are the nominal sample. The calibration codes are 36 to 39 at tt, 5 to 16 at ss_cold and 57 to 60 at ff_hot.

The receiver receives at every sign-off corner and at every crossing of 1.62 and 1.98 V with -40 and 85 C, and at LO 0.5 GHz it meets the gain and S11 rows at all three sign-off corners. At ss_cold with LO 1 GHz the clock generator's phases reach only 0.79 of the supply into the drawn core, which costs about 6 dB of gain against the core alone and the port match. At 1.62 V the TIA's nMOS gates now come from a level stage that follows the supply (`doc/low_supply.rst`), and the receiver gives 15.11 dB at tt, 1.62 V, 85 C and 14.75 dB at ff, 1.62 V, 85 C with S11 met at both, where the core alone with ideal 25% phases gives 17.35 and 16.74 dB. The remaining 1 dB or so is the clock generator's short phases at the lowest supply; the receiver crossings are in `doc/crossings.rst`, section "Whole receiver". With the drawn core as its load the clock generator draws 9.79 mW at tt against the plan's 8 mW and its duty at tt with 2fLO of 2 GHz is 0.189 to 0.195, because the whole receiver has only about 0.07 mW left under 12 mW for faster drivers (`doc/clockgen_attempts.rst`, section "Third round"). The RF pins are held at the baseband DC by a replica of a TIA branch before the mixer starts, so the output common mode no longer rings after done. The noise and calibration benches derive the mixer's LTI equivalent at their own corner in the same run, with the clock generator's duty at that corner (`doc/blocks/equivalent.md`). The calibration's zero sits about three codes below the TIA's IIP3 window at tt and ff_hot, and at ss_cold no code reaches +2 dBm in the TIA sweep (`doc/tia_sweep.rst`). The cal_code figures are distances from the zero of the balanced-step shift, the same large-signal measure that the loop uses; against the code of best IIP3 in the TIA sweep (41 at tt, 62 at ff_hot) the calibrated codes (36 to 39 and 57 to 60) are 2 to 5 LSB low, so the row is not met there either. At ff_hot the calibrated codes come within 3 codes of the top of the DAC. The step still reads large-signal bending, and eight attempts with drain shorts that should make it read small-signal g2 are recorded in `doc/iip3_attempts.rst`, none adopted. Everything not met or not built is in `signoff/pending`, which CI prints.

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
| `receiver` | `gain_db`, `s11_db`, `power_mw`, `wakeup_us` | whole receiver from enable: the logic in Icarus through d_cosim with kit buffers at its outputs, calibration with 2fLO quiet, 2fLO and a -40 dBm tone at LO + 5 MHz from the fixed done time through 1 nF blocks started discharged, 1.2 us of reception, phasors over the last 200 ns; the wake-up figure fails while the common mode drifts by more than 2 mV between the last two windows; run at LO 0.5 and 1 GHz, and once more at ff_hot with 1.62 V and at tt with 1.62 V and 85 C for the own rows at that crossing | about 12 min at LO 1 GHz |
| `calibration` | `iip3_before_dbm`, `iip3_dbm`, `code_error_lsb` | one die: two-tone IIP3 at the reset code in restore mode, calibration, IIP3 at the found code (2 us Hann windows, the larger IM3 product, the mixer held off so that its LTI equivalent alone drives the TIAs), then the open sweep in external test mode: the injector off, a balanced step from the bench, and a walk from the found code to the sign change of the summed baseband common-mode shift; prints the bias error at each bit and the detector's error at each walked code | 2.2 min |
| `noise` | `nf_db` | `.noise` on the transistor TIA in the extracted mixer equivalent, at the code of the g2 zero found by the calibration rule in the same run; an estimate, since ngspice has no periodic noise analysis | 3 s |
| `powerdown` | `current_ua` | enable low, clk running at 10 MHz, the vbn trim pin driven at 0.10 V through 10 kohm, the logic as its synthesised netlist on kit cells, taken as their schematic netlists with no layout or wire capacitance for the running clock to charge, so a chip draws more | 7.7 to 9.3 min |
| `stability` | `integrator_pm_deg`, `vbp_buffer_pm_deg`, `vbn_buffer_pm_deg` | loop gain of the integrator's OTA, of both bias buffers in their worse load, and of the vbn level stage | 4 s |
| `rsw` | `rsw_ohm` | on-resistance of one mixer switch with a real gate drive and the baseband DC, terminal-pair maxima | 3.5 min |
| `clockgen` | `gap30_ps`, `duty_p1` to `duty_p4`, `startup_ns`, `power_mw` | clock generator from power-down at 2fLO of 2 and 1 GHz from the 100 ohm source, driving the extracted core with its TIAs powered down and the top level's phase wire | about 80 s (wall time beside seven other runs) |
| `conversion` (`signoff/core.toml`) | `gain_db` | the core alone from a 100 ohm source through 1 nF blocks, four 25% bench phases with real edges, vbp at the core's own g2 zero found in the same run, 2 pF loads; LO 0.5 and 1 GHz | 1.5 to 3.0 min extracted |

Outside CI, `make tia-sweep CORNER=tt` (also `ss_cold`, `ff_hot`) runs `benches/tia_sweep.sp` with the corner's models (recorded in `doc/tia_sweep.rst`), `make crossings` runs the block benches at the crossings of the specification's ranges (`doc/crossings.rst`), and `make comparator-offset-run` and `make sampling-instant-run` apply a patch from `tests/runs/` to a copy of the tree and run the calibration at tt (`doc/detector.rst`). `benches/tia_op.sp`, `benches/extract_equivalent.sp`, `benches/dac.sp`, `benches/detector.sp`, `benches/buffer_settle.sp` and `benches/step_balance.sp` are the block benches behind the design notes; run them from `benches/`, whose `.spiceinit` gives them the sign-off tool's start-up settings.

## Status

The receiver has been rebuilt for the corners: a new clock generator, sized since against the drawn core's phase load, a detector that samples once the common mode has settled, a TIA with twice the nMOS width, and a vbn level stage that follows the supply. At 1.62 V it receives at every process and temperature, but at LO 1 GHz its gain misses 16 dB there except at ff, -40 C. The core is drawn in Magic, DRC and LVS clean, and its own sign-off passes. The blocks that still miss at a corner or a crossing, and the parts of the specification not built yet (the real-number model, the logic's bench, reset test and flow, the datasheet and two planted faults), are listed in `signoff/pending`.

CI runs on a machine that has eight cores today and may have only two, with a limit of 120 minutes, so the whole `.ci/run` is planned to 200 CPU-minutes and prints its CPU total at the end. The clean-clone run D printed 190.1 CPU-minutes while four other receiver runs shared the eight cores, and the clean-clone run C before the level stage printed 144.2 CPU-minutes with one receiver run fewer. Most of it is in the eight receiver runs (10 to 15 CPU-minutes each) and the 25 calibration runs (2 to 3.3 each). The first try of the whole sign-off in CI was stopped at its two-hour limit; what was seen of it is in `doc/integration_failures.rst`.

Design notes for each block are in `doc/blocks/` and `doc/detector.rst`, the review table in `doc/design_review.rst`, the attempts in `doc/iip3_attempts.rst`, `doc/clockgen_attempts.rst` and `doc/gain_corners.rst`, the TIA sweep in `doc/tia_sweep.rst`, the crossings in `doc/crossings.rst`, and the failures met while putting the receiver together in `doc/integration_failures.rst` and `doc/layout_failures.rst`.
