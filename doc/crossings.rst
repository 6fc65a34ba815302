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

``stability``, ``noise``, ``rsw``, ``dac`` and ``powerdown`` ran again on
commit 5c94615, which biases the TIA's nMOS from the vbn level stage, with the
same command and ``--out`` in a scratch folder, four at a time beside four
receiver runs on an eight-core machine.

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

The whole receiver, calibrated by its own logic, with the clock generator above
and the TIA's nMOS biased by the vbn level stage (``doc/low_supply.rst``), ran
at every crossing of 1.62 and 1.98 V with -40 and 85 C for tt, ss and ff, and
at tt, 1.62 V, 27 C. Each run was ``signoff sim signoff/bukira.toml receiver
--corner C --at flo=F --at vdd=V --at temp=T -j 1`` on commit 5c94615 and the
extracted core, where C is tt, ss_cold or ff_hot, so ss runs take high R and C
and ff runs low R and C. The sign-off corners and the two 85 C rows at 1.62 V
with LO 1 GHz are from the clean-clone sign-off run D named in the README; the
others ran four at a time on an eight-core machine. Gain is the lower of I and
Q. A wake-up that is not reached gives the common-mode drift over the last
window, against the bench's 2 mV.

.. list-table:: LO 1 GHz
   :header-rows: 1

   * - Corner
     - Gain
     - S11
     - Code
     - Wake-up
     - Power
   * - tt, 1.8 V, 27 C (tt)
     - 17.32 dB
     - -13.90 dB
     - 37
     - 15.98 us
     - 11.93 mW
   * - ff, 1.98 V, 85 C (ff_hot)
     - 17.20 dB
     - -15.73 dB
     - 59
     - 15.98 us
     - 16.09 mW
   * - ss, 1.62 V, -40 C (ss_cold)
     - 13.64 dB
     - -7.46 dB
     - 10
     - 15.98 us
     - 7.19 mW
   * - tt, 1.62 V, 85 C
     - 15.11 dB
     - -10.06 dB
     - 42
     - 15.98 us
     - 9.14 mW
   * - ff, 1.62 V, 85 C
     - 14.75 dB
     - -11.56 dB
     - 51
     - 15.98 us
     - 9.93 mW
   * - tt, 1.62 V, 27 C
     - 15.28 dB
     - -10.43 dB
     - 31
     - 15.98 us
     - 8.87 mW
   * - tt, 1.62 V, -40 C
     - 15.98 dB
     - -11.61 dB
     - 16
     - 16.46 us
     - 8.59 mW
   * - ss, 1.62 V, 85 C
     - 14.57 dB
     - -8.10 dB
     - 34
     - not reached (2.14 mV)
     - 8.18 mW
   * - ff, 1.62 V, -40 C
     - 16.97 dB
     - -15.17 dB
     - 23
     - 15.98 us
     - 9.62 mW
   * - tt, 1.98 V, -40 C
     - 20.19 dB
     - -15.37 dB
     - 29
     - 15.98 us
     - 14.96 mW
   * - tt, 1.98 V, 85 C
     - 17.78 dB
     - -14.63 dB
     - 52
     - 15.98 us
     - 15.22 mW
   * - ss, 1.98 V, -40 C
     - 20.15 dB
     - -15.63 dB
     - 22
     - 15.98 us
     - 14.23 mW
   * - ss, 1.98 V, 85 C
     - 18.30 dB
     - -13.67 dB
     - 44
     - not reached (2.06 mV)
     - 14.55 mW
   * - ff, 1.98 V, -40 C
     - 20.03 dB
     - -13.84 dB
     - 36
     - 15.98 us
     - 15.77 mW

.. list-table:: LO 0.5 GHz at 1.62 V
   :header-rows: 1

   * - Corner
     - Gain
     - S11
     - Code
   * - tt, 1.62 V, -40 C
     - 18.00 dB
     - -16.93 dB
     - 16
   * - tt, 1.62 V, 85 C
     - 16.70 dB
     - -13.99 dB
     - 42
   * - ss, 1.62 V, -40 C (ss_cold)
     - 16.93 dB
     - -13.14 dB
     - 10
   * - ss, 1.62 V, 85 C
     - 16.83 dB
     - -12.37 dB
     - 34
   * - ff, 1.62 V, -40 C
     - 18.41 dB
     - -17.69 dB
     - 23
   * - ff, 1.62 V, 85 C
     - 15.90 dB
     - -15.10 dB
     - 51

The receiver now receives at every crossing. At 1.98 V it meets the gain and
S11 rows everywhere, with 1.2 to 4.2 dB of gain to spare. At 1.62 V with LO 1 GHz it
meets them only at ff, -40 C: the gain is 13.64 to 15.98 dB elsewhere, and S11
misses at ss_cold (-7.46 dB) and at ss, 1.62 V, 85 C (-8.10 dB). With LO 0.5 GHz
at 1.62 V the gain misses only at ff, 85 C (15.90 dB). The core alone with ideal
25% phases gives 17.35 dB at tt, 1.62 V, 85 C and 16.74 dB at ff, 1.62 V, 85 C
(``conversion``, the same commit), so the loss at 1.62 V is the clock
generator's short phases there. The rows ``gain_tt_lv_hot`` and
``gain_ff_lv_hot`` hold the two 85 C cases in the sign-off, and
``signoff/pending`` lists the rest (``receive_low_supply``). At ss with 85 C the
output common mode still drifts just over 2 mV in the last window at both
supplies, so the wake-up figure is not reached there; the wake-up row binds at
the sign-off corners, where it is met, and this is listed with the crossing.

Switch on-resistance and gate stress (``rsw``)
----------------------------------------------

The switch gate must stay within 1.98 V of the source, drain and body at
every crossing. The bench holds the baseband DC at 0.575 of the supply, where
the level stage puts the TIA's input, and takes vbn from ``bias_buffer``. The
worst case is ss at 1.98 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rsw
     - Vgs peak
     - Vgd peak
     - Vgb peak
   * - ss_hv_cold
     - 10.1 ohm
     - 1.895 V
     - 1.925 V
     - 1.806 V
   * - ff_lv_hot
     - 16.9 ohm
     - 1.420 V
     - 1.396 V
     - 1.377 V
   * - ff_hv_cold
     - 7.3 ohm
     - 1.845 V
     - 1.867 V
     - 1.752 V
   * - ss_low_rc
     - 13.9 ohm
     - 1.626 V
     - 1.634 V
     - 1.561 V
   * - ff_high_rc
     - 10.9 ohm
     - 1.674 V
     - 1.680 V
     - 1.608 V

Every crossing meets the 20 ohm row and keeps the peaks within 1.98 V, with
55 mV to spare at ss, 1.98 V, -40 C. Each run took about 3 CPU-minutes. Their
RF-pin hold figures are not tabled, because the bench holds vbp at 0.50 V at
every corner (design review, case H6).

Loop stability (``stability``)
------------------------------

Phase margins of the schematic loops. The integrator's row takes the lower of
its two cases, with the sampling plates on the summing node (sum high) and off
it (sum low), the vbp buffer's row the lowest of its three loads, and the vbn
row the lowest of the buffer's three loads and the level stage's loop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator, sum high
     - Integrator, sum low
     - vbp buffer
     - vbn buffer and level stage
   * - ss_hv_cold
     - 103.3 deg
     - 69.9 deg
     - 69.0 deg
     - 78.2 deg
   * - ff_lv_hot
     - 95.7 deg
     - 65.1 deg
     - 73.2 deg
     - 84.6 deg
   * - ff_hv_cold
     - 94.4 deg
     - 63.9 deg
     - 66.2 deg
     - 78.8 deg
   * - ss_low_rc
     - 105.9 deg
     - 66.2 deg
     - 71.4 deg
     - 83.3 deg
   * - ff_high_rc
     - 95.4 deg
     - 67.6 deg
     - 71.7 deg
     - 82.5 deg

Every crossing meets the 60 degree rows. The integrator's lowest margin is
63.9 degrees at ff, 1.98 V, -40 C with sum low. The vbn buffer's loop gain at
low frequency is 20 at ff, 1.62 V, 85 C and 26 to 62 elsewhere, and the level
stage's own margin is 79.0 to 84.6 degrees. Each run took 2 to 4 CPU-seconds.

Noise figure estimate (``noise``)
---------------------------------

The figure is an estimate from ``.noise`` on the transistor TIA in the mixer's
LTI equivalent, at the code of the g2 zero found by the calibration rule, with
vbn from the level stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF
     - Zeros of the shift in the DAC range
     - Code used
   * - ss_hv_cold
     - 5.65 dB
     - 1
     - 22
   * - ff_lv_hot
     - 5.99 dB
     - 1
     - 51
   * - ff_hv_cold
     - 4.16 dB
     - 1
     - 36
   * - ss_low_rc
     - 6.73 dB
     - 1
     - 27
   * - ff_high_rc
     - 5.06 dB
     - 1
     - 46

The 7 dB row holds everywhere, and the shift has one zero in the DAC range at
every crossing. The 5.5 dB stretch is missed at ss_hv_cold, ff_lv_hot and
ss_low_rc. The bench extracts the mixer equivalent in the run from a table of
duty and Rsw keyed by the process, so every ss crossing uses the duty of
ss_cold (0.1885) and every ff crossing that of ff_hot. At ss, 1.8 V, 27 C the
real phases are longer, so its 6.73 dB is pessimistic. Each run took about 2
CPU-seconds.

DAC (``dac``)
-------------

The string is ratiometric to the supply, so its LSB follows it (11.0 mV at
1.98 V, 9.0 mV at 1.62 V, 10.0 mV at 1.8 V). The bench's error against the
nominal 0.15 V + code x 10 mV therefore reads 7.7 to 7.9 LSB at the 1.62 V and
1.98 V crossings and 0.11 to 0.16 LSB at 1.8 V. The string current is 11.8 to
17.5 uA.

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
   * - ss_hv_cold
     - 0.38 uA
     - met
   * - ff_lv_hot
     - 1.26 uA
     - met
   * - ff_hv_cold
     - 0.45 uA
     - met
   * - ss_low_rc
     - 0.35 uA
     - met
   * - ff_high_rc
     - 0.39 uA
     - met

Every crossing now meets the row. The first runs at the two ss crossings read
6.11 and 5.92 uA, more than at any ff crossing. An operating point at ss, 1.8 V,
27 C with a sense source in each block's supply put 2.78 uA in each of the two
step delay chains. In each of their ``dlygate4sd3_1`` cells the hvt pMOS of
0.42/0.5 um whose gate sits at the supply conducted 0.46 uA; a lone device of
that size in the kit's ss model conducts 0.47 uA at a Vgs of 0, against
under 1 fA at tt and ff and for the same device at other sizes. The chains now
use ``clkdlybuf4s50_1`` buffers, whose hvt pMOS is 0.82/0.5 um. The rows above
are from commit 5c94615, with the vbn level stage, whose divider is opened in
power-down.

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
