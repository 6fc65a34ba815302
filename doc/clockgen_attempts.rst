Clock generator rebuild: attempts
=================================

The clock generator must give four phases at tt, ss_cold and ff_hot for 2fLO of 1 and 2 GHz, with
the gap at 30% of the supply of at least 5 ps, each duty between 0.20 and 0.25 and start-up from
power-down within 20 ns. None of the attempts below meets this yet. Every figure here comes from the
schematic netlists. The runs used the `clockgen` bench as committed, or a copy of it in
`build/scratch` that is limited to 2fLO = 2 GHz and writes the waveforms. Each copy took 30 to 50 CPU-seconds
on one thread through `signoff sim ... -j 1`.

The bench drives 0 dBm from the top level's 100 ohm source. Each phase carries two mixer switches as
drawn in the core (0.62 pF, nfet 76/0.15 with nf = 8, 20 kohm to a 1.3 V return) and 21 fF of wire.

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
kick devices back to 1 um. This is the committed state.

Figures: at ff_hot the divider now toggles after the kick (latch outputs 1.70 to 1.88 V), but p1 never
reaches 90% of the supply. At tt all four phases reach 90% by 6.0 ns after lo_en, yet p1 drops
cycles, so the bench prints no figures. At ss_cold only p1 reaches 90% of the supply. The runs were
`signoff sim signoff/bukira.toml clockgen --corner tt -j 1 --out build/sim_tt` (35 s),
`--corner ss_cold ... build/sim_ss` (40 s) and `--corner ff_hot ... build/sim_ff` (about 35 s). Each one
stopped at 2fLO = 2 GHz.

A copy with lvt nMOS in the converter's first inverter (`build/scratch/v_b_*`) steered the self-bias
point away from the second inverter's threshold. The early outputs then sat high or low, because the
two inverters no longer share a trip point.

What is left
------------

- The converter has too little gain at ss_cold with 0.25 V of latch swing. Two self-biased stages in
  cascade, or one stage whose devices all match the following inverter (same flavour, no header in series
  with only one of them), is the next thing to try.
- The divider's margin at ff_hot depends on the clock steering the tail fully. The latch clock pairs
  need either a larger clock swing or wider devices, checked at 1 GHz 2fLO where the crossing is slowest.
- Duty and gap have not been tuned, because no corner gives steady phases yet. At tt, attempt 1 gave
  41 ps between gap_ps and gap30_ps, which is the edge time that the drivers spend between 30% and 50%.
  Keeping gap30_ps at 5 ps or more at ff_hot while the duty stays at 0.20 or more at ss_cold and 1 GHz LO
  needs faster driver edges.
