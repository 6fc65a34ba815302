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

## Getting started

Two commands set up and run everything on a fresh machine of this kind (Debian with the open-source chip tools and the sky130A PDK under `$PDK_ROOT`):

```
make receiver      # builds netlists and logic, runs the whole receiver at typical, LO 1 GHz
bash .ci/run       # installs pytest, builds everything, runs the tests and the whole sign-off
```

`.ci/run` calls `make check`, which is the project's test command: it builds the netlists from the xschem cells, compiles and synthesises the logic, runs the known-answer and script tests with pytest, runs `signoff run signoff/bukira.toml` whole and prints `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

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

BENCH_TABLE

## Status

STATUS_TEXT
