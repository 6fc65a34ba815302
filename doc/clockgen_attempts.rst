Clock generator rebuild: attempts
=================================

The clock generator must give four phases at tt, ss_cold and ff_hot for 2fLO of 1 and 2 GHz, with
the gap at 30% of the supply of at least 5 ps, each duty between 0.20 and 0.25 and start-up from
power-down within 20 ns. The design as committed meets every row at tt and ff_hot. At ss_cold it
misses only the duty rows, at 2fLO of 2 GHz (0.185 to 0.191). Every figure here comes from the
schematic netlists. The runs used the `clockgen` bench as committed, or a copy of it in
`build/scratch` that runs one 2fLO and writes the waveforms, with the cells built from a sizing
variant. Each copy took 30 to 50 CPU-seconds on one thread through `signoff sim ... -j 1`.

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
