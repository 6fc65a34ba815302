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

RESULTS_TABLE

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
| `spice/` | hand-written upper levels: `core`, `clockgen`, `detector`, `bukira`, and the two forms of `bukira_logic` |
| `rtl/` | `bukira_cal.sv`, the search logic, and its d_cosim wrapper |
| `benches/` | ngspice benches, one deck each |
| `scripts/` | Yosys script, the kit-cell netlist writer for the power-down bench, the recorded-run script |
| `signoff/` | `bukira.limits.toml` and `core.limits.toml` (copies of the locked rows), `bukira.toml`, `core.toml`, `pending` |
| `tests/` | known-answer test of the mixer equivalent, tests of the netlist writer, the planted faults (`faults/`), the patches of the recorded runs (`runs/`) |
| `doc/` | design notes per block, the design review table, the attempts and sweeps, the crossings, the failure notes |

## Benches

Every bench is a plain ngspice deck that the sign-off tool runs at each corner of its configuration. The transistor benches of `signoff/bukira.toml` simulate the finger-merged extraction of the drawn core and the schematics of every other block. The CPU time is one run at tt, one thread, from `signoff sim CONFIG BENCH --corner tt -j 1` on 2026-12-22 on a shared machine, so it is indicative. The receiver and calibration decks keep ngspice's usual trtol of 7 (`set xtrtol=7`), which ngspice otherwise tightens to 1 for the whole circuit because the logic runs as XSPICE devices.

| Bench | Figures | What it does | CPU a run at tt |
|---|---|---|---|
| `receiver` | `gain_db`, `s11_db`, `power_mw`, `wakeup_us` | whole receiver from enable: the logic in Icarus through d_cosim with kit buffers at its outputs, calibration with 2fLO quiet, 2fLO and a -40 dBm tone at LO + 5 MHz from the fixed done time through 1 nF blocks started discharged, 1.2 us of reception, phasors over the last 200 ns; the wake-up figure fails while the common mode drifts by more than 2 mV between the last two windows; run at LO 0.5 and 1 GHz | RECEIVER_CPU |
| `calibration` | `iip3_before_dbm`, `iip3_dbm`, `code_error_lsb` | one die: two-tone IIP3 at the reset code in restore mode, calibration, IIP3 at the found code (2 us Hann windows, the larger IM3 product, the mixer held off so that its LTI equivalent alone drives the TIAs), then the open sweep in external test mode: the injector off, a balanced step from the bench, and a walk from the found code to the sign change of the summed baseband common-mode shift; prints the bias error at each bit and the detector's error at each walked code | 9.5 to 10.2 min |
| `noise` | `nf_db` | `.noise` on the transistor TIA in the extracted mixer equivalent, at the code of the g2 zero found by the calibration rule in the same run; an estimate, since ngspice has no periodic noise analysis | 3 s |
| `powerdown` | `current_ua` | enable low, clk running at 10 MHz, vbn driven through 10 kohm, the logic as its synthesised netlist on kit cells | 7.7 to 9.3 min |
| `stability` | `integrator_pm_deg`, `vbp_buffer_pm_deg`, `vbn_buffer_pm_deg` | loop gain of the integrator's OTA and of both bias buffers in their worse load | 4 s |
| `rsw` | `rsw_ohm` | on-resistance of one mixer switch with a real gate drive and the baseband DC, terminal-pair maxima | about 2 min |
| `clockgen` | `gap30_ps`, `duty_p1` to `duty_p4`, `startup_ns`, `power_mw` | clock generator from power-down at 2fLO of 2 and 1 GHz from the 100 ohm source, each phase loaded with two drawn switches and its wire | 70 to 88 s |
| `conversion` (`signoff/core.toml`) | `gain_db` | the core alone from a 100 ohm source through 1 nF blocks, four 25% bench phases with real edges, vbp at the core's own g2 zero found in the same run, 2 pF loads; LO 0.5 and 1 GHz | 5 to 6 min extracted |

Outside CI, `make tia-sweep CORNER=tt` (also `ss_cold`, `ff_hot`) runs `benches/tia_sweep.sp` with the corner's models (recorded in `doc/tia_sweep.rst`), `make crossings` runs the block benches at the crossings of the specification's ranges (`doc/crossings.rst`), and `make comparator-offset-run` and `make sampling-instant-run` apply a patch from `tests/runs/` to a copy of the tree and run the calibration at tt (`doc/detector.rst`). `benches/tia_op.sp`, `benches/extract_equivalent.sp`, `benches/dac.sp`, `benches/detector.sp`, `benches/buffer_settle.sp` and `benches/step_balance.sp` are the block benches behind the design notes; run them from `benches/`, whose `.spiceinit` gives them the sign-off tool's start-up settings.

## Status

STATUS_TEXT
