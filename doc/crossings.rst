Crossings of the specification's ranges
=======================================

The sign-off corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The crossings below pair them the other way,
and cross the resistor and capacitor corners against the transistors. Each
block's shortest bench runs once at each crossing, outside CI, through
``benches/crossings.toml``, which adds these corners to the sign-off
configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_hv_cold
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_lv_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hv_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_low_rc
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_high_rc
     - ff
     - 1.8 V
     - 27 C
     - high

``make crossings`` runs every bench at every crossing in turn, each with one
core into its own folder ``build/crossings/BENCH.CORNER``. The ``clockgen``,
``stability``, ``powerdown`` and ``detector`` figures below came from
``signoff sim benches/crossings.toml BENCH --corner C -j 1 --out
build/crossings/BENCH.C``, one crossing a run, on commit a27e10b (the merge of
main). Only the detector bench differs from that commit, by its step
tolerances (commit 030cb70, described in its section). Two powerdown runs went
to ``build/cross_powerdown_ss_hv_cold`` and ``build/cross_powerdown_ff_lv_hot``
in place of ``build/crossings``. The CPU times given are the user time of the
whole ``signoff sim`` command, with up to three runs sharing the machine.

``rsw``, ``noise`` and ``dac`` ran afterwards on commit 2597ab2, with the
bench that extracts the mixer equivalent at its own corner and the RF-pin
hold's replica.

Clock generator (``clockgen``)
------------------------------

Each run starts from power-down and runs 2fLO of 2 GHz and then 1 GHz (LO 1 and
0.5 GHz). The schematic clock generator drives the extracted core with its
TIAs powered down, so each phase carries the core's switches and its own
phase and gate wiring. The rows ask for a gap of at least 5 ps at 30% of the
supply, a duty of 0.20 to 0.25 on every phase, start-up within 20 ns and at
most 8 mW at LO 1 GHz. The duty ranges are over the four phases, and the other
ranges are over the two input frequencies, 2 GHz first. The runs were
``signoff sim benches/crossings.toml clockgen --corner C -j 1 --out
build/sim_cg_C``, each beside seven others on an eight-core machine, in 77 s
of wall time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, 2fLO of 2 GHz
     - Duty, 2fLO of 1 GHz
     - Gap at 30%
     - Gap at 50%
     - Start-up
     - Power, LO 1 GHz
   * - ss_hv_cold
     - 0.203 to 0.209
     - 0.229 to 0.231
     - 7.3 and 4.2 ps
     - 39.9 and 36.7 ps
     - 6.8 and 6.0 ns
     - 11.83 mW
   * - ff_lv_hot
     - 0.178 to 0.183
     - 0.219 to 0.221
     - 29.3 and 19.2 ps
     - 65.8 and 55.5 ps
     - 6.4 and 6.1 ns
     - 7.91 mW
   * - ff_hv_cold
     - 0.212 to 0.216
     - 0.232 to 0.233
     - 6.9 and 6.5 ps
     - 33.0 and 32.6 ps
     - 4.2 and 3.9 ns
     - 12.48 mW
   * - ss_low_rc
     - 0.183 to 0.190
     - 0.223 to 0.225
     - 22.6 and 11.5 ps
     - 59.7 and 48.4 ps
     - 6.1 and 6.1 ns
     - 9.43 mW
   * - ff_high_rc
     - 0.199 to 0.203
     - 0.226 to 0.228
     - 13.6 and 10.6 ps
     - 46.0 and 42.9 ps
     - 7.0 and 6.8 ns
     - 10.10 mW

At every crossing the phases now reach the supply (the lowest phase's highest
level is 0.99 of the supply at ff, 1.62 V, 85 C, against 0.77 with the hvt
output pull-up). The gap at 30% misses at ss, 1.98 V, -40 C (4.2 ps with
2fLO of 1 GHz), and the duty at 2fLO of 2 GHz misses at ff, 1.62 V, 85 C
(0.178), ss with low R and C (0.183) and ff with high R and C (0.199). Every
crossing draws more than 8 mW except ff, 1.62 V, 85 C; the block draws
9.79 mW at tt with this load (``doc/blocks/clockgen.md``).

Whole receiver (``receiver``)
-----------------------------

The whole receiver, calibrated by its own logic and receiving at LO 1 GHz,
with the clock generator above, ran at the crossings that bound the supply
and temperature ranges. Each run was ``signoff sim signoff/bukira.toml
receiver --corner C --at flo=1e9 --at vdd=V [--at temp=T] -j 1`` (for ss,
1.98 V, -40 C through ``benches/crossings.toml``), on the extracted core, eight
at a time on an eight-core machine, 15 to 25 minutes each. The ss_cold line
is from the sign-off run named in the README. The other lines were run before
the extraction's capacitors were sorted (``doc/layout_failures.rst``); that
order alone moved the gain at ss_cold by up to 0.6 dB between builds, and by
0.04 dB or less at tt and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, I and Q
     - S11
     - Code
     - Wake-up
     - Power
   * - tt, 1.8 V, 27 C
     - 17.12, 17.14 dB
     - -13.48 dB
     - 45
     - 15.98 us
     - 11.92 mW
   * - ff, 1.98 V, 85 C (ff_hot)
     - 17.21, 17.17 dB
     - -15.74 dB
     - 52
     - 15.98 us
     - 17.06 mW
   * - ss, 1.62 V, -40 C (ss_cold)
     - 13.36, 13.53 dB
     - -7.29 dB
     - 20
     - not reached
     - 7.24 mW
   * - ss, 1.98 V, -40 C
     - 17.43, 17.43 dB
     - -15.94 dB
     - 7
     - 16.01 us
     - 15.11 mW
   * - tt, 1.98 V, -40 C
     - 17.97, 17.95 dB
     - -17.95 dB
     - 16
     - 15.98 us
     - 15.87 mW
   * - tt, 1.98 V, 85 C
     - 17.60, 17.54 dB
     - -14.44 dB
     - 44
     - 16.34 us
     - 16.09 mW
   * - tt, 1.62 V, -40 C
     - 2.80, 2.96 dB
     - -3.27 dB
     - 3
     - not reached
     - 9.54 mW
   * - tt, 1.62 V, 85 C
     - 1.67, 1.76 dB
     - -3.01 dB
     - 25
     - not reached
     - 9.87 mW
   * - ff, 1.62 V, 85 C
     - 1.42, 1.54 dB
     - -3.48 dB
     - 32
     - not reached
     - 10.81 mW

The receiver does not receive at 1.62 V except at ss, -40 C, where its
13.36 dB still misses the gain row. At ff, 1.62 V, 85 C the gain is
about 1.5 dB against 16 and S11 -3.5 dB against -10, and the row
``gain_ff_lv_hot`` of ``signoff/bukira.toml`` holds it there. The phases are
no longer the cause. The core alone with ideal 25% phases (``conversion``,
``signoff sim signoff/core.toml conversion --corner ff_hot --at vdd=1.62
--at flo=1e9 --at vbn_pin=V``) gives 12.71 dB with vbn at 1.60 V, 15.70 dB at
1.55 V, 15.02 dB at 1.50 V and 16.02 dB at 1.45 V, and its own search finds
no g2 zero below vbp = 0.75 V at 1.60 V. A TIA operating point at ff, 1.62 V,
85 C with vbn at 1.60 V (``benches/tia_op.sp`` with the corner's models, vbp
of 0.35 to 0.55 V) has both devices in triode, 30 mV across the nMOS and 47
to 161 mV across the pMOS, at 326 to 355 uA a branch against about 190 uA at
tt. With the pin 20 mV below the supply, the nMOS takes the whole drop
across its load. At tt, 1.62 V, 85 C the core alone gives 15.18 dB at 1.60 V
and 15.80 dB at 1.50 V. A scratch copy of the ``conversion`` deck with the
clock generator in place of the ideal phases (not part of the project) gave
11.07 dB at ff, 1.62 V, 85 C and 12.71 dB at tt, 1.62 V, 85 C, and at both its
search found no g2 zero up to vbp = 0.75 V. The whole receiver loses far more
than that; what the rest of it adds at 1.62 V (the bias buffers near the
supply, the calibration's codes of 3 and 25, which lie below that vbp) has
not been analysed. Both
are listed in ``signoff/pending``.

Switch on-resistance and gate stress (``rsw``)
----------------------------------------------

The switch gate must stay within 1.98 V of the source, drain and body at
every crossing. The worst case is ss at 1.98 V and -40 C, where the gate's
high level reaches 2.94 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rsw
     - Vgs peak
     - Vgd peak
     - Vgb peak
   * - ss_hv_cold
     - 10.1 ohm
     - 1.940 V
     - 1.936 V
     - 1.858 V
   * - ff_lv_hot
     - 16.5 ohm
     - 1.400 V
     - 1.395 V
     - 1.355 V
   * - ff_hv_cold
     - 7.3 ohm
     - 1.885 V
     - 1.882 V
     - 1.802 V
   * - ss_low_rc
     - 13.9 ohm
     - 1.641 V
     - 1.636 V
     - 1.577 V
   * - ff_high_rc
     - 10.9 ohm
     - 1.688 V
     - 1.684 V
     - 1.624 V

Every crossing meets the 20 ohm row and keeps the peaks within 1.98 V, so the
minor finding on the gate stress at ff, 1.98 V, -40 C is closed with 95 mV to
spare there and 40 mV at ss, 1.98 V, -40 C. The runs on commit 2597ab2 (``build/crossings/rsw.C``,
2.8 to 3.1 CPU-minutes each) gave the same figures to the digits shown. Their
RF-pin hold figures are not tabled, because the bench holds vbp at 0.50 V at
every corner (design review, case H6).

Loop stability (``stability``)
------------------------------

Phase margins of the schematic loops. The integrator's row takes the lower of
its two cases, with the sampling plates on the summing node (sum high) and off
it (sum low), and each buffer's row the lowest of its three cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator, sum high
     - Integrator, sum low
     - vbp buffer
     - vbn buffer
   * - ss_hv_cold
     - 103.3 deg
     - 69.9 deg
     - 69.0 deg
     - 69.0 deg
   * - ff_lv_hot
     - 95.7 deg
     - 65.1 deg
     - 73.2 deg
     - 137.3 deg
   * - ff_hv_cold
     - 94.4 deg
     - 63.9 deg
     - 66.2 deg
     - 69.8 deg
   * - ss_low_rc
     - 105.9 deg
     - 66.2 deg
     - 71.4 deg
     - 83.5 deg
   * - ff_high_rc
     - 95.4 deg
     - 67.6 deg
     - 71.7 deg
     - 83.3 deg

Every crossing now meets the 60 degree rows. These runs are
``build/crossings/stability.C``, with the bench that clears each integrator's
hold latch through ``Rhold_high`` and ``Rhold_low`` and loads both bias lines
with the RF-pin hold replica's gates (commit 0008369). The integrator's lowest
margin is 63.9 degrees at ff, 1.98 V, -40 C with sum low, where its loop
crosses over at 125 MHz. The 15.3 degrees recorded there before came from the
bench without these resistors, whose operating point left the hold latch
half-way and the CF switch half off. At ff, 1.62 V, 85 C the vbn buffer's loop
gain is only 1.38 at low frequency, so its large margin there says little.
Each run took 2 to 4 CPU-seconds.

Noise figure estimate (``noise``)
---------------------------------

The figure is an estimate from ``.noise`` on the transistor TIA in the mixer's
LTI equivalent, at the code of the g2 zero found by the calibration rule.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF
     - Zeros of the shift in the DAC range
     - Code used
   * - ss_hv_cold
     - 4.67 dB
     - 1
     - 10
   * - ff_lv_hot
     - 5.85 dB
     - 2
     - 56
   * - ff_hv_cold
     - 4.19 dB
     - 1
     - 28
   * - ss_low_rc
     - 5.86 dB
     - 1
     - 33
   * - ff_high_rc
     - 5.29 dB
     - 1
     - 60

The 7 dB row holds everywhere. At ff_lv_hot the shift has two zeros in the
DAC range, the same fault as at ss_cold (the calibration's zero, listed in
``signoff/pending``). The 5.5 dB stretch is missed at ff_lv_hot and ss_low_rc.
The bench extracts the mixer equivalent in the run from a table of duty and
Rsw keyed by the process, so every ss crossing uses the duty of ss_cold
(0.1885) and every ff crossing that of ff_hot. At ss, 1.8 V, 27 C the real
phases are longer, so its 5.86 dB is pessimistic. These runs are
``build/crossings/noise.C`` on commit 2597ab2, about 2 CPU-seconds each.

DAC (``dac``)
-------------

The string is ratiometric to the supply, so its LSB follows it (11.0 mV at
1.98 V, 9.0 mV at 1.62 V, 10.0 mV at 1.8 V). The bench's error against the
nominal 10 mV LSB therefore reads 7.2 to 7.4 LSB at the 1.62 V and 1.98 V
crossings and 0.11 to 0.17 LSB at 1.8 V; INL and DNL stay below 0.0002 LSB
everywhere. The string current is 11.8 to 17.5 uA. A run on commit 2597ab2
(``build/crossings/dac.C``) gave the same figures.

Power-down current (``powerdown``)
----------------------------------

The bench holds enable low with the 10 MHz clock running and averages the
supply current from 1 to 3 us, on the extracted core, the schematics of the
other blocks and the logic as its synthesised netlist on kit cells. The row
asks for at most 5 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - Row
     - Run folder
     - CPU time
   * - ss_hv_cold
     - 0.38 uA
     - met
     - ``build/crossings/powerdown.ss_hv_cold``
     - about 6 min
   * - ff_lv_hot
     - 1.19 uA
     - met
     - ``build/cross_powerdown_ff_lv_hot``
     - 4.9 min
   * - ff_hv_cold
     - 0.45 uA
     - met
     - ``build/crossings/powerdown.ff_hv_cold``
     - 11.3 min
   * - ss_low_rc
     - 0.35 uA
     - met
     - ``build/crossings/powerdown.ss_low_rc``
     - about 6 min
   * - ff_high_rc
     - 0.39 uA
     - met
     - ``build/crossings/powerdown.ff_high_rc``
     - 6.0 min

Every crossing now meets the row. The first runs at the two ss crossings read
6.11 and 5.92 uA, more than at any ff crossing. An operating point at ss, 1.8 V,
27 C with a sense source in each block's supply put 2.78 uA in each of the two
step delay chains. In each of their ``dlygate4sd3_1`` cells the hvt pMOS of
0.42/0.5 um whose gate sits at the supply conducted 0.46 uA; a lone device of
that size in the kit's ss model conducts 0.47 uA at a Vgs of 0, against
under 1 fA at tt and ff and for the same device at other sizes. The chains now
use ``clkdlybuf4s50_1`` buffers, whose hvt pMOS is 0.82/0.5 um. The ss rows
above are from the tree with that change, the ff rows from a27e10b, whose
chains did not leak at ff. The CPU times include the extraction of the core that each
run makes first.

Detector (``detector``)
-----------------------

The bench gives seven decisions of the schematic detector, with per-cycle
shifts of +40, -40, +10, -10, +2000, -2000 and 0 uV a node and cycle, and a
ramp of the comparator alone. A positive shift must give a 1. Each cell gives
the decision and, in brackets, the integrator difference before the
comparator clock. The runs are ``build/crossings/detector.C`` on commit
030cb70, whose bench tightens ngspice's chgtol and trtol. With the 0.5 ns
maximum step alone, ngspice turned the comparator's regeneration over and
inverted two of the known answers at tt. The Detector notes, section "Block
bench at the corners", give the runs behind that change and the decisions at
tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - +40 uV
     - -40 uV
     - +10 uV
     - -10 uV
     - +2 mV
     - -2 mV
     - 0
     - Threshold
   * - ss_hv_cold
     - 1 (-7.38 mV)
     - 0 (+6.54 mV)
     - 1 (-2.17 mV)
     - 0 (+1.32 mV)
     - 1 (-339 mV)
     - 0 (+343 mV)
     - 1 (-0.19 mV)
     - -1.11 uV
   * - ff_lv_hot
     - 1 (-6.97 mV)
     - 0 (+6.22 mV)
     - 1 (-2.03 mV)
     - 0 (+1.27 mV)
     - 1 (-298 mV)
     - 0 (+322 mV)
     - 1 (-0.25 mV)
     - -1.51 uV
   * - ff_hv_cold
     - 1 (-7.63 mV)
     - 0 (+6.50 mV)
     - 1 (-2.33 mV)
     - 0 (+1.20 mV)
     - 1 (-342 mV)
     - 0 (+346 mV)
     - 1 (-0.47 mV)
     - -2.64 uV
   * - ss_low_rc
     - 1 (-7.16 mV)
     - 0 (+6.52 mV)
     - 1 (-2.07 mV)
     - 0 (+1.38 mV)
     - 1 (-318 mV)
     - 0 (+338 mV)
     - 1 (-0.06 mV)
     - -0.38 uV
   * - ff_high_rc
     - 1 (-7.25 mV)
     - 0 (+6.33 mV)
     - 1 (-2.15 mV)
     - 0 (+1.24 mV)
     - 1 (-328 mV)
     - 0 (+335 mV)
     - 1 (-0.35 mV)
     - -2.06 uV

Every known answer has the right sign at every crossing, and so does the
zero-shift decision against its integrator difference. The threshold is the
shift at which the integrator difference crosses zero. The comparator's
offset and hysteresis read 0.00 and 0.08 mV at every crossing, which is the
ramp's own step. The detector draws 1.00 to 1.70 mW, and the one held off
draws 23 to 103 nA (103 nA at ff, 1.62 V, 85 C). Each run took 6.3 to 6.7
CPU-minutes.
