Clock generator rebuild: attempts
=================================

The clock generator must give four phases at tt, ss_cold and ff_hot for 2fLO of 1 and 2 GHz, with
the gap at 30% of the supply of at least 5 ps, each duty between 0.20 and 0.25 and start-up from
power-down within 20 ns. With the drawn core as its load, the design as committed meets every
row at ff_hot and the gap everywhere, and misses the duty at tt and ss_cold with 2fLO of 2 GHz, the
start-up at ss_cold with 2 GHz and the 8 mW power (section "Third round: the drawn core as the
load"). Every figure here comes from the
schematic netlists. The runs used the `clockgen` bench as committed, or a copy of it in
`build/scratch` that runs one 2fLO and writes the waveforms, with the cells built from a sizing
variant. Each copy took 30 to 50 CPU-seconds on one thread through `signoff sim ... -j 1`.

The bench drives 0 dBm from the top level's 100 ohm source. In the first two rounds each phase
carried two mixer switches as drawn in the core (0.62 pF, nfet 76/0.15 with nf = 8, 20 kohm to a
1.3 V return) and 21 fF of wire; from the third round on it drives the extracted core.

Attempt 0: first cut
--------------------

Change: none. The first-cut cells on the first-cut bench (0.32 V differential at the pins, 32 um switches), 2 GHz.

Figures at tt: duty 0.225 to 0.234, gap_ps 18.8, gap30_ps -0.7, 4.46 mW
(`signoff sim signoff/bukira.toml clockgen --corner tt -j 1 --out build/sim_cg0`, 29 s).
At ff_hot no p1 edge. A copy that saved the latch nodes showed the latch outputs between 1.61 and 1.91 V
with the clock at 1.35 to 1.64 V, so the clock pair never fully steers the tail
(`build/scratch/cgx.sp` at ff_hot, 30 s).

Attempt 1: converters and kick, regular latch devices
-----------------------------------------------------

Changes: source followers and mirror-load converters (`cg_shift`, `cg_c2c`) replaced by
`cg_conv`, an AC-coupled inverter self-biased through 100 kohm with a footer switch, then a second
inverter (early) and a third (late copy of the opposite signal). Each AND gate starts its phase on a
late input and ends it on an early one. The hold pair is symmetric, and `cg_kick` pulls the master's
`in` low for a few ns after lo_en rises.

Figures: at tt and 2 GHz the block divides with duty 0.182 to 0.187, gap_ps 64.6, gap30_ps 23.6,
startup_ns 8.1, 5.25 mW, off current 0.6 nA (`signoff sim signoff/bukira.toml clockgen --corner tt -j 1
--out build/sim_cg1`, 49 s). At 1 GHz 2fLO the master toggles irregularly, because the slow clock
crossing leaves both the track and hold pairs on. At ss_cold the latch tail sits at 0.37 V and the first
inverter has a gain near 1 at 1 GHz, so no phase rises. At ff_hot the divider falls back to its balanced
state within 3 ns of the kick's end. On enabling, every phase also glitched high for about 0.5 ns,
because early rose before late fell.

Attempt 2: lvt latch pairs, header and settle switch
----------------------------------------------------

Changes: clock, data and hold pairs of both latches lvt, which lifts the tail node at ss_cold from
0.37 to 0.48 V. The converter's footer became a header with a pull-down on x, so power-down leaves early
high and late low, and enabling can no longer glitch a phase. A switch across the feedback resistor,
driven by the kick cell's `stop` signal, starts each converter at its trip point, and the resistor fell to
30 kohm (RC near 2 ns). Kick devices 0.6 um.

Figures: at ss_cold the divider toggles (latch outputs 1.33 to 1.61 V), but the converters' first
inverter gives 0.28 V of swing at x from 0.21 V at its input and the early outputs stay between 0.9
and 1.25 V, so no phase rises. At ff_hot the divider again decays to its balanced state after the
kick (`build/scratch/v_a_ss`, `v_a_ff`, about 40 s each).

Attempt 3: stronger clock buffer and kick
-----------------------------------------

Changes: input buffer tail from four to six mirror units with its shared drop cut from 1.6 to 0.9 kohm,
kick devices back to 1 um. This state was committed first and then replaced by attempt 4.

Figures: at ff_hot the divider now toggles after the kick (latch outputs 1.70 to 1.88 V), but p1 never
reaches 90% of the supply. At tt all four phases reach 90% by 6.0 ns after lo_en, yet p1 drops
cycles, so the bench prints no figures. At ss_cold only p1 reaches 90% of the supply. The runs were
`signoff sim signoff/bukira.toml clockgen --corner CORNER -j 1` on that commit (35 s at tt, 40 s at
ss_cold, about 35 s at ff_hot), and each one stopped at 2fLO = 2 GHz.

A copy with lvt nMOS in the converter's first inverter (`build/scratch/v_b_*`) steered the self-bias
point away from the second inverter's threshold. The early outputs then sat high or low, because the
two inverters no longer share a trip point.

Attempt 4: matched converter stages, settle switch, stronger hold
------------------------------------------------------------------

Changes: each converter now has two inverters of the same lvt devices, each with its own hvt header,
so the second is biased at the first one's trip point. The settle switch is driven by `stop`, the
feedback resistor is 50 kohm, and the late signal comes from a NOR with `stop`, which holds every phase
low while the converters settle. The latch clock pairs went from 3 to 6 um and the hold pairs from
2 to 3 um. The drivers were doubled (60 um hvt pull-up, 24 um pull-down) for the real switch gates.
The input buffer went back to two reference units with a 1.3 kohm shared drop.

Figures: every corner divides at both frequencies. With the hold pair at 2 um, the master still
flipped during hold at ss_cold with 2fLO of 1 GHz, and 3 um fixed it (duty 0.214 to 0.215, gap30_ps 35.0,
`build/scratch/v_h1`). With the first NOR (3 um pull-up) the gap was too wide at ss_cold:
duty 0.150 to 0.157, gap_ps 94, gap30_ps 58 at 2fLO of 2 GHz (`v_i_ss`), against gap30_ps 31 to 33 at
ff_hot (`v_i_ff`).

The committed sizes (NOR pull-up 6 um, series device 10 um) give, from the committed bench:

| Corner | duty, 2 / 1 GHz | gap30_ps, 2 / 1 GHz | Run |
|---|---|---|---|
| tt | 0.216 to 0.219 / 0.234 to 0.235 | 7.5 / 5.9 | `signoff sim signoff/bukira.toml clockgen --corner tt -j 1 --out build/sim_tt`, 88 s |
| ss_cold | 0.185 to 0.191 / 0.227 to 0.228 | 24.7 / 9.4 | `... --corner ss_cold -j 1 --out build/sim_ss`, 84 s |
| ff_hot | 0.203 to 0.205 / 0.227 to 0.228 | 16.6 / 15.6 | `... --corner ff_hot -j 1 --out build/sim_ff`, 70 s |

Duty against gap
----------------

The duty at ss_cold with 2fLO of 2 GHz is 0.25 minus gap_ps over the 1 ns LO period, so it needs
gap_ps of 50 or less there. Three further changes were tried against the committed sizes, each on a
copy of the bench at 2fLO of 2 GHz.

1. NOR pull-up 10 um, series device 16 um (`v_k_*`): the duty at ss_cold rose to 0.205 to 0.211
   (gap30_ps 5.3) and ff_hot kept 5.9 ps, but tt fell to -5.2 to -6.4 ps and ss_cold at 1 GHz to
   -6.8 ps. The tt power reached 8.04 mW.
2. Regular pMOS (L = 0.18 um) in place of the hvt driver pull-up (`v_l_*`): the duty at ss_cold rose
   to 0.197 to 0.203, but gap30_ps at ff_hot fell to 0.3.
3. Early inverter doubled (`v_n_*`): gap30_ps at tt rose from 7.5 to 10.3, but the duty at ss_cold fell
   to 0.183 to 0.188.

The NOR's delay grows about twice as fast from tt to ss_cold as the edge time that the 30% threshold
takes off the gap, so no NOR size gives both figures. The duty rows stay missed at ss_cold with 2fLO of
2 GHz. A delay that tracks the driver edges rather than gate delay, or faster drivers at ss_cold
without the leakage of a regular pull-up, is the next thing to try.

Causes measured at the corners and crossings
--------------------------------------------

These runs used a copy of the bench in `build/scratch` that runs one 2fLO, saves the converter, AND and
phase nodes and writes the waveforms (plain ngspice with the corner's model sections, 30 to 50 CPU-seconds
each). The gap is split into the late NOR's delay (early falling to late rising), the skew between the
path that ends one phase and the path that starts the next (AND and driver), and the edge term E, which
is the time the falling phase takes from 50% to 30% of the supply plus the time the rising phase takes
from 30% to 50%. The gap at 50% is NOR delay plus skew, and the gap at 30% is that minus E.

.. list-table::
   :header-rows: 1

   * - Corner, 2fLO
     - NOR delay
     - skew
     - E
     - gap at 30%
     - phase rise / fall, 10 to 90%
   * - tt, 1 GHz
     - 39 ps
     - -8 ps
     - 25 ps
     - 5.8 ps
     - 76 / 45 ps
   * - ss_cold, 2 GHz
     - 63 ps
     - -3 ps
     - 36 ps
     - 24.8 ps
     - 111 / 54 ps
   * - ss_cold, 1 GHz
     - 63 ps
     - -19 ps
     - 35 ps
     - 9.3 ps
     - 112 / 53 ps
   * - ff_hot, 2 GHz
     - 27 ps
     - +18 ps
     - 29 ps
     - 16.6 ps
     - 108 / 42 ps
   * - ss_hv_cold, 1 GHz
     - 40 ps
     - -17 ps
     - 23 ps
     - 0.1 ps
     - 71 / 41 ps
   * - ff_hv_cold, 2 GHz
     - 29 ps
     - +21 ps
     - 31 ps
     - 19.8 ps
     - 123 / 35 ps
   * - ff_high_rc, 2 GHz
     - 33 ps
     - +26 ps
     - 35 ps
     - 24.5 ps
     - 135 / 43 ps

What this shows, case by case:

- ss_cold, 2fLO of 2 GHz (duty 0.185 to 0.191). The duty is 0.25 minus the gap at 50% over the period,
  and that gap is 60 ps. The NOR alone gives 63 ps, because its two stacked pMOS have little overdrive at
  1.62 V and -40 C. The hvt pull-up of the driver makes the rise twice as slow as the fall, so E is 36 ps
  and the gap at 30% keeps 25 ps that the duty pays for. The same corner at 2fLO of 1 GHz has 16 ps less
  gap, because the path that ends a phase is 15 to 21 ps faster at 2 GHz. At the AND output the phase is
  only about 190 ps wide against a chain of about 310 ps, so the AND and driver nodes have not settled
  when the end edge arrives (with the AND of attempt 6 its output peaks at 1.58 V of 1.62 V at 2 GHz).
  The gap that 1 GHz needs at 30% therefore costs 15 ps more at 2 GHz.
- ss, 1.98 V, -40 C (gap 0.1 ps). The NOR is fast at the high supply, and the path that starts a phase,
  which has both hvt pull-ups in it, is 17 ps faster than the path that ends one.
- ff with high R and C, and ff, 1.98 V, -40 C (duty 0.189 and 0.199). The skew turns positive: the hvt
  pull-up of the driver is slow at ff (123 to 135 ps rise against 35 to 43 ps fall), so the next phase
  crosses 50% late.
- ff, 1.62 V, 85 C with low R (no toggling at 2fLO of 2 GHz). The latch outputs sit at 1.455 to 1.487 V,
  so the divider has settled in its balanced state. At 1 GHz it still divides, with 0.165 V of swing. The
  reference diode (2/0.3 um) carries its current at a Vgs of 0.935 V there, so only 0.685 V of the supply
  is across the reference, and the tails and the swing are too small for the hold pair to regenerate.

Attempt 5: regular driver pull-up
---------------------------------

Change: the driver's 60 um hvt pull-up became pfet_01v8 at L = 0.18 um. At L = 0.15 um a regular device
leaks 1.9 uA per driver at ff_hot, against 4.9 nA at L = 0.18 um and 0.37 nA for the hvt device
(operating point with the gate at vdd, `build/scratch/leak`).

Figures: ss_cold 2 GHz duty 0.197 to 0.203, gap at 30% 16.2 ps; ss_cold 1 GHz 0.8 ps; tt 1 GHz 3.5 ps;
ff_hot 0.2 ps; ss, 1.98 V, -40 C -4.0 ps; tt power 7.91 mW (scratch copy `v1`). The faster rise takes E
and the positive skew away at ff, so every other corner loses its gap.

Attempt 6: regular devices in the AND gate
------------------------------------------

Change: attempt 5, and the AND's hvt pMOS replaced by regular ones (the output inverter's at L = 0.18 um).

Figures: gap at 30% 20.6 ps (tt 1 GHz), 30.3 and 48.8 ps (ss_cold 1 and 2 GHz), 12.6 ps (ff_hot), 9.8 ps
(ss, 1.98 V, -40 C); ss_cold 2 GHz duty 0.164 to 0.170 (scratch copy `v2`). The end path became faster
everywhere, so every gap grew, and the spread from ss_cold to ss at 1.98 V stayed at 20 ps.

Attempt 7: stronger AND gate and pre-driver
-------------------------------------------

Change: attempt 6 with the NAND at 4 and 5 um, the AND inverter at 14/6 um and the pre-driver nMOS at
12/0.15 um.

Figures: the phases overlap, gap at 30% -29 ps at tt and -23 to -32 ps at ss_cold, tt power 8.42 mW
(scratch copy `v3`). The 2 GHz to 1 GHz difference at ss_cold fell from 18 to 9 ps.

Attempt 8: NAND as the pre-driver
---------------------------------

Change: the AND gate and driver merged into a NAND2 pre-driver on the wide early and late signals and
the final inverter, so only two stages carry the 25% pulse (early inverter 8/4 um, NOR 10 and 16 um pMOS,
divider as below).

Figures: gap at 30% 0.5 ps (tt 2 GHz), -0.8 ps (tt 1 GHz), 24.8 and 11.5 ps (ss_cold 2 and 1 GHz), -2.4 ps
(ff_hot), -3.3 ps (ss, 1.98 V, -40 C); ss_cold 2 GHz duty 0.189 to 0.193; tt power 8.52 mW (scratch copy
`v5`). The 2 GHz penalty at ss_cold stayed at 13 ps. At 2 GHz the phase is still rising (1.06 V)
5 ps before its end edge, against 1.61 V at 1 GHz.

Attempt 9: wider driver pull-up
-------------------------------

Change: attempt 5 with a 90 um pull-up and the pre-driver nMOS at 12/0.15 um.

Figures: rise 54 ps at tt and 72 ps at ss_cold, but gap at 30% -17 ps at tt and -4 ps at ss_cold 2 GHz,
and tt power 8.92 mW (scratch copy `w1`). More pull-up costs power at tt before it buys duty at ss_cold.

Divider at ff, 1.62 V, 85 C
---------------------------

Four changes to the divider were run at that crossing with 2fLO of 2 GHz:

.. list-table::
   :header-rows: 1

   * - Change
     - Latch swing
     - Result
   * - latch tails 3 to 4.5 um
     - none
     - no toggling
   * - hold pairs 3 to 4 um
     - 0.17 V
     - divides, but the second converter stage swings only 0.05 to 1.58 V
   * - tails 4.5 um and hold pairs 4 um
     - 0.33 V
     - divides, duty 0.172 to 0.175
   * - reference diode 8 um, every tail four times wider
     - 0.24 V
     - divides, duty 0.172 to 0.174

The last one is committed. It keeps every mirror ratio and the hold-to-data ratio, and the diode's
lower Vgs leaves more of a 1.62 V supply across the reference. From the committed bench it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty, 2 / 1 GHz
     - gap at 30%, 2 / 1 GHz
     - power
     - CPU time
   * - tt
     - 0.215 to 0.218 / 0.234 to 0.235
     - 7.5 / 5.9 ps
     - 7.87 mW
     - 90 s
   * - ss_cold
     - 0.186 to 0.191 / 0.227 to 0.229
     - 24.5 / 9.5 ps
     - 5.50 mW
     - 95 s
   * - ff_hot
     - 0.203 to 0.206 / 0.228
     - 16.7 / 15.7 ps
     - 10.53 mW
     - 85 s
   * - ss, 1.98 V, -40 C
     - 0.223 to 0.227 / 0.238 to 0.239
     - 0.7 / 0.1 ps
     - 9.33 mW
     - 92 s
   * - ff, 1.62 V, 85 C
     - 0.172 to 0.175 / 0.216 to 0.217
     - 37.4 / 28.5 ps
     - 6.31 mW
     - 85 s
   * - ff, 1.98 V, -40 C
     - 0.198 to 0.200 / 0.225 to 0.226
     - 19.7 / 18.6 ps
     - 9.96 mW
     - 99 s
   * - ss, 1.8 V, 27 C, low R and C
     - 0.212 to 0.215 / 0.233 to 0.235
     - 9.7 / 6.2 ps
     - 7.64 mW
     - 111 s
   * - ff, 1.8 V, 27 C, high R and C
     - 0.189 to 0.191 / 0.222
     - 24.4 / 21.0 ps
     - 7.93 mW
     - 90 s

The runs were `signoff sim signoff/bukira.toml clockgen --corner C -j 1 --out build/sim_cg_C` for the
three corners and `signoff sim benches/crossings.toml clockgen --corner C -j 1 --out build/sim_cg_C` for
the crossings. The crossing at ff, 1.62 V, 85 C now divides, and its duty at 2fLO of 2 GHz shows the same
slow hvt rise as ss_cold (143 ps).

Where this leaves the duty
--------------------------

Every attempt moved the gap at all corners together, and the gap at 30% still spreads by about 20 ps
between corners that the rows must hold at once. The duty at ss_cold with 2fLO of 2 GHz can only reach
0.20 if the gap at 50% there is at most 50 ps while the gap at 30% stays at 5 ps everywhere, so the
edge term and the 2 GHz penalty together must stay under about 45 ps at ss_cold. The next step is a
phase path with fewer stages after the split and a pull-up that is fast at 1.62 V without regular
L = 0.15 um leakage. With the power at tt at 7.87 mW, a wider driver needs the power from somewhere else,
for example the converters (1.14 mW at tt, drawn by inverters held at their trip point) or the AND gates
(0.89 mW), both measured with split supplies in scratch copy `v1p`.

Second round: other phase structures
------------------------------------

This round tried structures rather than sizes. Every run used a copy of the bench in `build/scratch` that
runs one 2fLO for 22 ns with plain ngspice and the corner's model sections (`run2.sh TAG CORNER F2`), with
the cells written by a script from the committed netlists (`var/b0.spice`). A script (`an2.py`) takes the
same figures as the bench from the waveforms after 17 ns. Each run took about 45 CPU-seconds on one thread
(two runs timed together took 97 s of user time). The committed cells in this copy give 7.88 mW, duty
0.215 to 0.219 and gap30 7.5 ps at tt with 2fLO of 2 GHz, and duty 0.185 to 0.190 at ss_cold, against
7.87 mW, 0.215 to 0.218 and 0.186 to 0.191 from the committed bench.

The rows leave a narrow window. With E the edge term defined above, each corner needs a gap at 50% of at
least E + 5 ps, and every 2 GHz case needs it at 50 ps or less. With regular output pull-ups E is 22 to
26 ps at tt, ss, 1.98 V, -40 C and ff, 1.62 V, 85 C and 31 to 32 ps at ss_cold. The gap at 50% at ss_cold
with 2 GHz may therefore be at most 1.6 to 1.8 times the gap at the fastest corner, with the 2 GHz penalty
included.

Attempt 10: interlocked pre-driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: the driver's first inverter became a NAND of the phase's AND output and the previous phase's
pre-driver node, so a phase can only start once the previous one is being pulled down. Each AND gate then
starts on the early signal and ends on the late one, so the AND outputs overlap and the interlock alone
sets the gap. The output pull-up is pfet_01v8 at L = 0.18 um. The aim was to tie the start of each phase to
the real end of the previous one, which removes the skew and the 2 GHz penalty by construction.

.. list-table::
   :header-rows: 1

   * - Copy
     - Sizes (NAND pMOS, NAND nMOS stack, output p / n, um)
     - Result
   * - `x1`
     - 12 and 12, 16 and 16, 48 / 20
     - tt 1 GHz: duty 0.220 to 0.222, gap30 25.8 ps. ss_cold 2 GHz: phases swallowed, p1 peaks at 0.40 V
   * - `x2`
     - 20 and 4, 30 and 30, 40 / 20
     - tt 1 GHz: gap30 7.4 ps, gap50 38.3 ps. ss_cold 2 GHz: phases peak at 1.28 to 1.37 V
   * - `x4`
     - 24 and 4, 48 and 48 (top device lvt), 40 / 16
     - ss_cold 2 GHz: gap50 45.2 ps, gap30 -1.6 ps, duty 0.191 to 0.213, peak 1.32 V
   * - `x5`
     - as `x4`, output 64 / 20
     - tt 2 GHz: gap30 -24.1 ps, 10.50 mW. ss_cold 2 GHz: gap30 -7.9 ps, peak 1.48 V

In `x2` at ss_cold the interlock took 50 ps, the output rise 91 ps after the pre-driver fell, and the end
path from the AND output to the pre-driver 123 ps. The NAND drives the output stage, so it has to be nearly
as large as the output stage's input, and the power at tt went to 10.5 mW before the gap was right.

Attempt 11: interlock at the AND gates
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: each AND became a NAND3 and an inverter, with the third input taken from the previous phase's
NAND output, and the driver got a regular 60 um pull-up (L = 0.18 um) with a 20/12 um pre-driver. The
interlock then sits on small nodes.

Figures: with 4 um stacks (`z1`) the gap at 50% was 74.9 ps at tt with 2fLO of 1 GHz; with 8 um stacks and
a 12/6 um inverter (`z2`) it was 54.6 ps (gap30 32.0 ps, duty 0.222 to 0.224), and at ss_cold with 2 GHz
no phase toggled in either. At tt the AND outputs alone were 72 ps apart (NAND3 fall 58 ps, inverter rise
64 ps against a fall of 50 ps). An interlock costs a full gate delay on top of the edges, which is too much
gap at tt already.

Attempt 12: late inverter and regular driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: the late NOR became a plain inverter with one pMOS, so its delay no longer depends on a stacked
pMOS at 1.62 V. The settle signal now pulls the second converter stage low instead, which holds early high
and late low exactly as the NOR did. The driver got a regular 60 um pull-up at L = 0.18 um.

.. list-table::
   :header-rows: 1

   * - Copy
     - Change on top
     - gap at 50%, ps
     - gap30, ps
   * - `y1`
     - late inverter 6/2 um, pre-driver as committed
     - tt 1 GHz 16.0, ss_cold 2 GHz 24.8
     - -8.2, -7.3
   * - `y2`
     - late inverter 3/2 um
     - tt 1 GHz 34.1, ss_cold 2 GHz 55.7
     - 9.8, 23.2
   * - `y3`
     - late 3.5/2 um, pre-driver nMOS 12/0.15 um
     - tt 1 GHz 3.9, ss_cold 2 / 1 GHz 21.0 / 7.7, ss, 1.98 V, -40 C 0.5, ff, 1.62 V, 85 C 6.7
     - all negative
   * - `y12`
     - `y3` with a 90/36 um output and 30/18 um pre-driver
     - tt 2 GHz 20.0, ss_cold 2 GHz 64.8
     - 2.0, 39.6

The extra delay of a weaker late inverter grows 1.7 times from tt to ss_cold (18 ps against 31 ps from `y1`
to `y2`). In `y3` the 2 GHz penalty at ss_cold is still 13 ps. A copy that saved the inner nodes (`y3d`)
puts most of it in the AND gate, whose end path is faster at 2 GHz by 9 ps in the NAND rise (hvt pull-up,
118 against 127 ps) and by 7 ps in the inverter fall. The larger driver of `y12` took 9.48 mW at tt.

`y11` is `y3` with the AND's end-path pMOS regular (it has no voltage across it in power-down) and the AND
inverter's pull-up regular at L = 0.18 um. It was run at every corner:

.. list-table::
   :header-rows: 1

   * - Corner, 2fLO
     - duty
     - gap at 50%
     - gap30
     - power
   * - tt, 2 GHz
     - 0.226 to 0.229
     - 21.9 ps
     - -1.0 ps
     - 8.13 mW
   * - tt, 1 GHz
     - 0.239 to 0.240
     - 20.2 ps
     - -2.7 ps
     - 4.90 mW
   * - ss_cold, 2 GHz
     - 0.193 to 0.199
     - 51.6 ps
     - 20.2 ps
     - 5.71 mW
   * - ss_cold, 1 GHz
     - 0.231 to 0.232
     - 35.6 ps
     - 4.8 ps
     - 3.43 mW
   * - ff_hot, 1 GHz
     - 0.245 to 0.246
     - 9.2 ps
     - -10.1 ps
     - 6.85 mW
   * - ss, 1.98 V, -40 C, 1 GHz
     - 0.243
     - 13.6 ps
     - -8.1 ps
     - 5.75 mW
   * - ff, 1.62 V, 85 C, 2 GHz
     - 0.222 to 0.225
     - 26.4 ps
     - 2.4 ps
     - 6.76 mW
   * - ff, 1.98 V, -40 C, 2 GHz
     - 0.242 to 0.244
     - 6.6 ps
     - -10.6 ps
     - 10.36 mW
   * - ss, 1.8 V, 27 C, low R and C, 1 GHz
     - 0.238 to 0.239
     - 22.6 ps
     - -1.7 ps
     - 4.81 mW
   * - ff, 1.8 V, 27 C, high R and C, 2 GHz
     - 0.234 to 0.235
     - 14.8 ps
     - -6.5 ps
     - 8.34 mW

With every hvt device out of the phase path the gap at 50% spreads from 6.6 to 51.6 ps, against 24 to
78 ps in the committed block. The committed block's slow hvt rise at the ff corners and at 1.62 V had
been hiding part of the spread.

Attempt 13: resistor in the late path
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: part of the gap made an RC delay of res_high_po_0p35 and, in some copies, a MIM capacitor, which
moves with the resistor and capacitor corners instead of the transistors. Two placements were run, both on
`y3`'s driver.

Resistor between the late gate and the AND input, read by the AND's NAND. L = 2 um alone (`y4`) added
7.7 ps at tt and 6.8 ps at ss_cold, but L = 5 um (`y6`) gave 33.7 ps at tt against 67.3 ps at ss_cold, so
the larger delay grew 1.8 times. With the committed NOR and regular drivers (`q4`), L = 5 um added 65 ps at
ss_cold with 2 GHz and 43 ps at ss, 1.98 V, -40 C. With a MIM capacitor of 3 um a side as well (`y5`) the
gap at tt was 76.8 ps and ss_cold with 2 GHz gave no phases.

Resistor from the early signal into a MIM capacitor, read by a 2/1 um late inverter near half the supply:

.. list-table::
   :header-rows: 1

   * - Copy
     - R length, MIM side
     - tt, 1 GHz
     - ss, 1.98 V, -40 C, 1 GHz
     - ss_cold, 1 GHz
     - ss_cold, 2 GHz
   * - `y7`, `y8`
     - 3 and 6 um, 2 um
     - gap50 74.0 and 120.3 ps
     - not run
     - not run
     - no phases
   * - `y9`
     - 2 um, 1 um
     - gap50 38.7 ps
     - 40.7 ps
     - 56.7 ps
     - 115.7 ps, peak 1.32 V
   * - `y13`
     - 1 um, 1 um
     - 31.3 ps, gap30 8.5 ps
     - 31.0 ps, gap30 9.3 ps
     - 46.3 ps, gap30 15.3 ps
     - 82.5 ps, duty 0.160 to 0.171

Read this way, the delay tracks the supply far better: at 1 GHz the gap at ss_cold is only 1.39 to 1.48
times that at ss, 1.98 V, -40 C and at tt. At ss_cold with 2 GHz, however, the penalty grew to 36 ps in
`y13` and 59 ps in `y9`. A copy that saved the inner nodes (`y13d`) shows the end path 39 ps faster at
2 GHz than at 1 GHz, mostly in the AND gate: its output fell in 52 ps against 72 ps and its NAND rose in
120 ps against 130 ps. At 2 GHz the AND output is high for only 165 ps, and its hvt pull-up takes 105 ps,
so the output has not settled when the end edge arrives. A larger gap narrows that pulse further, so the
penalty grows with the gap. A faster AND gate (`y14`: regular 4 um end pMOS, 12 um pull-up at L = 0.18 um,
6 um pull-down, 5 um NAND nMOS) still left 29 ps of penalty, duty 0.152 to 0.162 at ss_cold with 2 GHz,
and took 8.39 mW at tt.
With only the AND inverter's pull-up made regular (12 um, L = 0.18 um, `y15`), the path that starts a
phase became faster everywhere and most of all at ss_cold. The gap at 50% fell to -7.5 ps at tt with
2 GHz, -11.8 ps at ss, 1.98 V, -40 C, -29.0 ps at ss_cold with 1 GHz and -3.9 ps with 2 GHz. The 2 GHz
penalty stayed at 25 ps, and ss_cold with 1 GHz became the case with the least gap.

Attempt 14: hvt in the end path instead of the start path
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the committed block two hvt pull-ups are in the path that starts a phase and one is in the path that
ends it, so the gap grows where hvt devices are slow. Swapping them was meant to shrink the gap at 1.62 V
and grow it at 1.98 V.

Change: the AND inverter's pull-up regular (8 um, L = 0.18 um), the pre-driver pull-up hvt, the output
pull-up regular (60 um, L = 0.18 um), committed NOR (`q1`); then the pre-driver pull-up regular too
(`q2`), and `q2` with a 3 and 5 um NOR (`q3`).

.. list-table::
   :header-rows: 1

   * - Copy
     - tt, 1 GHz
     - ss_cold, 2 GHz
     - ss, 1.98 V, -40 C, 1 GHz
     - ff, 1.62 V, 85 C, 2 GHz
   * - `q1`, gap at 50%
     - 1.3 ps
     - -10.6 ps
     - -7.3 ps
     - -70.3 ps (duty 0.32)
   * - `q2`, gap at 50%
     - 20.5 ps
     - 29.2 ps
     - 10.2 ps
     - 20.0 ps
   * - `q2`, E
     - 24.3 ps
     - 32.1 ps
     - 22.5 ps
     - 26.0 ps
   * - `q3`, gap at 50%
     - not run
     - 80.8 ps
     - 34.0 ps
     - not run

`q1` holds the spread between tt, ss_cold and ss at 1.98 V to 12 ps, but the hvt pull-up is so slow at
ff, 1.62 V, 85 C that the phases overlap there. In `q2` the slower NOR adds 51.6 ps at ss_cold and
23.8 ps at ss, 1.98 V, -40 C. Sized for 5 ps at the latter it would give about 67 ps at ss_cold, duty 0.18.

The phase wiring of the drawn core
----------------------------------

The same copy was run with the committed cells and 121 fF of wire a phase (the top level's 21 fF and the
drawn core's 100 fF) in place of 21 fF (`w0wire`):

.. list-table::
   :header-rows: 1

   * - Corner, 2fLO
     - duty
     - gap30
     - power
     - phase peak
   * - tt, 2 GHz
     - 0.210 to 0.213
     - 4.6 ps
     - 9.15 mW
     - 1.85 V
   * - tt, 1 GHz
     - 0.232 to 0.233
     - 1.9 ps
     - 5.44 mW
     - 1.86 V
   * - ss_cold, 2 GHz
     - 0.163 to 0.169
     - 32.4 ps
     - 6.13 mW
     - 1.45 V
   * - ss_cold, 1 GHz
     - 0.221 to 0.222
     - 8.7 ps
     - 3.86 mW
     - 1.67 V
   * - ff_hot, 2 GHz
     - 0.190 to 0.192
     - 19.5 ps
     - 11.88 mW
     - 1.95 V
   * - ss, 1.98 V, -40 C, 1 GHz
     - 0.236
     - -3.0 ps
     - 6.40 mW
     - 2.04 V

With that load the committed block misses the power and the gap at tt, the duty at ff_hot, and at
ss_cold with 2 GHz its phases no longer reach 90% of the supply, so the bench would print no figures there.
The wire alone adds 4 x 0.1 pF x (1.8 V)^2 x 1 GHz = 1.3 mW at tt. The committed bench still carries 21 fF.

What the second round shows
---------------------------

Two effects have to be beaten at once. A delay read by a transistor threshold grows too much towards
ss_cold: added delay grew 2.2 times for the NOR and 1.5 times for a resistor read by the NAND from ss,
1.98 V, -40 C to ss_cold with 2 GHz, and 1.7 times for an inverter from tt, against the 1.6 to 1.8 that
the window allows for everything. An RC read near half the supply tracks within 1.4 to 1.5 times at 1 GHz,
but then the 2 GHz penalty at ss_cold takes over. The AND gate and driver do not settle within a 25% pulse
at 1.62 V and -40 C, and the narrower the pulse, the faster its end edge. The interlocks remove the skew
and the penalty but add a full gate delay, and the one at the pre-driver took 10.5 mW at tt. Faster gates
after the split shrink both the penalty and E, but the 60 um regular pull-up already takes the power at tt
to 8.13 mW and the 90 um one to 9.48 mW, before the 1.3 mW of the core's wiring.

No copy was better than the committed block at every corner and crossing, so the cells are unchanged.
The most promising pairing, not yet run, is `y13`'s RC read by an inverter with an AND gate and pre-driver
that settle within about 150 ps at ss_cold. That needs power from elsewhere, for example from the
converters (1.14 mW at tt) or the present AND gates (0.89 mW, both from scratch copy `v1p` of the first
round).

Third round: the drawn core as the load
---------------------------------------

Until this round the bench loaded each phase with two schematic switches and
21 fF of wire. The drawn core adds, per phase, about 29 fF of fringe across
each coupling capacitor, 36 to 67 fF of phase line and about 64 fF on each
switch gate to the rest of the core, and the gates of adjacent phases couple
by 12 to 16 fF (`build/layout/core_merged.spice`). The gate wiring is in series
with the coupling capacitor and still adds about 40 fF a switch to the phase.
The bench now instantiates the core itself, with its TIAs powered down, so
that the sign-off gives it the extracted netlist.

With the first-round cells that load gives, from the bench (`signoff sim
signoff/bukira.toml clockgen --corner C -j 1`, and `benches/crossings.toml`
for ff_lv_hot):

.. list-table::
   :header-rows: 1

   * - Corner
     - duty, 2 / 1 GHz
     - gap at 30%, 2 / 1 GHz
     - power
     - lowest phase peak over the supply, 2 GHz
   * - tt
     - 0.202 to 0.208 / 0.229 to 0.231
     - 3.6 / -0.6 ps
     - 9.81 mW
     - 1.01
   * - ss_cold
     - 0.140 to 0.154 / 0.213 to 0.218
     - 42.2 / 8.6 ps
     - 6.33 mW
     - 0.79
   * - ff_hot
     - 0.177 to 0.185 / 0.217 to 0.220
     - 22.1 / 15.3 ps
     - 12.46 mW
     - 0.95
   * - ff, 1.62 V, 85 C
     - 0.124 to 0.136 / not run
     - 57.1 ps at 2 GHz
     - 7.04 mW
     - 0.77

The ff, 1.62 V, 85 C line matches what the whole receiver showed at that
crossing (phases of 1.24 to 1.32 V, above half the supply for 0.123 to 0.135
of the period). The AND gate and the pre-driver give full-swing pulses there
(241 ps wide at the AND output), but the output stage's hvt pull-up takes
128 ps from the pre-driver's fall to the phase's 50% point, against 43 ps for
the fall, so the phase has only 136 ps above half the supply and never
reaches its top. The heavier load turned the slow hvt rise, which had been
hiding part of the gap, into the main loss of duty.

These attempts used a copy of the bench in a scratch folder that runs one
2fLO for 22 ns with plain ngspice, the sign-off tool's corner header and the
extracted core, with the clock generator's supply split into the CML part,
the converters, the AND gates and the drivers. Figures are read from the
waveforms after 16 ns over whole LO periods. Each run took about 40
CPU-seconds. The copy gives the bench's figures to within 0.1 ps and
0.01 mW (for example tt at 2 GHz, committed cells: gap at 30% 3.7 against
3.6 ps, 9.82 against 9.81 mW). At tt with 2fLO of 2 GHz the first-round
cells draw 1.04 mW in the CML part, 1.11 mW in the converters, 0.89 mW in
the AND gates and 6.78 mW in the drivers.

Attempt 15: regular output pull-up
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: the output pull-up pfet_01v8 at L = 0.18 um (60 um), which leaks
4.9 nA a driver at ff_hot (attempt 5).

Figures: at ff, 1.62 V, 85 C and 2 GHz the phases reach the supply and the
duty is 0.198 to 0.205 (gap at 30% 7.3 ps). The gap at 30% falls to 1.3 and
-3.2 ps at tt, -6.9 ps at ff_hot with 1 GHz and -2.7 ps at ss_cold with
1 GHz, and tt draws 9.97 mW (copy `v1`). With an 80 um pull-up and a 12 um
pre-driver nMOS as well (`v2`) every corner overlaps by 18 to 44 ps at 30%.

Attempt 16: wider pull-down for the gap, smaller converters for the power
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: attempt 15 with the output nMOS at 28 and 32 um, which moves the
phase's fall earlier by about 6 ps a 4 um at every corner alike, and with
both self-biased inverters of each converter at half and at 0.42 times
their width, which saves 0.27 and 0.32 mW at tt.

Figures: with 32 um (`v4`) the gap at 30% is 12.5 ps at tt, 9.0 ps at ff_hot
and 12.5 ps at ss_cold with 1 GHz, but the duty at tt with 2 GHz falls to
0.192 and at ff, 1.62 V, 85 C to 0.181. With 28 um (`v8`, `v10`) the duty at
tt is 0.199 and the gap at ff_hot 2.2 ps. Both converter stages at 0.42
times their width (`v21`, then the block bench) break the divider's output at
ff, 1.62 V, 85 C with 2fLO of 1 GHz: phases rise at irregular times and
peak at 0.74 of the supply. The first stage alone at that size does the same
(`c2`); the second stage alone (`c3`) and both stages at 0.75 times (`c1`)
do not.

Attempt 17: faster pull-up and other power
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: a 68 um pull-up with the 32 um pull-down (`v12`); the input buffer at
1.5 reference units (`v13`); the reference at half its current with twice
the mirror ratios (`c4`); the pre-driver pMOS at 16 um (`c5`) or hvt
(`v16`, `v17`).

Figures: `v12` gives duty 0.200 and gap 7.4 ps at tt, but 4.6 ps at ff_hot
with 1 GHz and 10.06 mW at tt. `v13` stops dividing at ff, 1.62 V, 85 C and
saves only 0.06 mW. `c4` draws 0.10 mW more in the CML part, not less. The
16 um pre-driver pMOS slows the phase's fall and removes 16 to 28 ps of gap
at every corner (gap at 30% -10 ps at tt). The hvt pre-driver pull-up loads
the AND output and lengthens the start path at the low-voltage corners
(duty 0.156 at tt with 2 GHz for 40 um).

Attempt 18: the late NOR against the pull-down
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Change: attempt 15 with the converter's second stage at 1.68/0.42 um, and
the late NOR's pull-up and the output nMOS swept together (NOR 5, 4, 3.5 and
3 um; nMOS 24, 26 and 28 um; copies `c3`, `d1` to `d5`).

.. list-table::
   :header-rows: 1

   * - Copy
     - NOR, nMOS
     - tt duty, 2 GHz
     - gap at 30%, tt / ff_hot / ss_cold, 1 GHz
     - ff, 1.62 V, 85 C duty, 2 GHz
     - tt power
   * - `c3`
     - 5, 28 um
     - 0.195
     - 9.3 / 5.1 / 10.8 ps
     - 0.184
     - 9.93 mW
   * - `d2`
     - 4, 24 um
     - 0.197
     - 5.0 / 0.5 / 8.8 ps
     - 0.187
     - 9.79 mW
   * - `d1`
     - 3.5, 24 um
     - 0.194
     - 8.2 / 3.5 / 13.4 ps
     - 0.183
     - 9.76 mW
   * - `d4`
     - 3.5, 26 um
     - 0.190
     - 12.9 / 8.3 / 17.9 ps
     - 0.177
     - 9.80 mW
   * - `d5`
     - 3, 26 um
     - 0.185
     - 17.1 / 12.6 / 24.1 ps
     - 0.171
     - 9.76 mW

The whole receiver with `c3` at tt gave 17.32 dB, -13.9 dB of S11 and
12.06 mW, which misses the 12 mW row (`signoff sim signoff/bukira.toml
receiver --corner tt --at flo=1e9 -j 1`), so the committed block is `d4`,
which draws 0.01 mW less than the first-round cells with this load. The same
run with `d4` gave 17.12 dB, -13.48 dB and 11.92 mW. At ff, 1.62 V, 85 C the
whole receiver gave 1.61 dB with `c3` and 1.42 dB with `d4`, against 0.94 dB
with the first-round cells, although the phases now reach the supply there;
the remaining cause is the TIA's bias (`doc/crossings.rst`, section "Whole
receiver").

What this round shows
^^^^^^^^^^^^^^^^^^^^^

With the core's real load the drivers take about 7 mW at tt (split supply of
the scratch copy). An estimate of 0.38 pF a phase puts the load's own CV^2f
at about 4.9 mW of that, so the block cannot meet the 8 mW row. In
the whole receiver only about 0.1 mW is left under 12 mW (11.92 mW at tt in
the sign-off run named in the README), so no attempt could buy faster edges. The edge term E at 30% is 28 to 47 ps, and because
the duty at 50% is 0.25 minus (gap at 30% plus E) over the period, the
duty at tt with 2 GHz reaches 0.20 only where the gap at ff_hot falls below
5 ps (`v12`, `d2`). The committed block keeps the gap at every sign-off
corner and full-swing phases at ff, 1.62 V, 85 C, and misses the duty at tt
by 0.010.
