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

``make crossings`` runs every bench at every crossing in turn. The figures
below came from ``signoff sim benches/crossings.toml BENCH --corner
ss_hv_cold,ff_lv_hot,ff_hv_cold,ss_low_rc,ff_high_rc -j 1`` on 2026-12-22, one
bench at a time, on the schematics of every block and the merged extraction of
the drawn core (TIA nMOS 216/1 um). ``rsw``, ``noise`` and ``dac`` ran
before the rebuilt clock generator and detector were merged, and neither is
in their decks; ``clockgen`` and ``stability`` ran after.
Powerdown and the detector bench have not been run at the crossings yet; they
are listed in ``signoff/pending``.

Clock generator (``clockgen``)
------------------------------

Each run starts from power-down and runs 2fLO of 2 GHz and then 1 GHz (LO 1 and
0.5 GHz). The rows ask for a gap of at least 5 ps at 30% of the supply, a duty
of 0.20 to 0.25 on every phase and start-up within 20 ns. Ranges are over the
two input frequencies and the four phases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty
     - Gap at 30%
     - Gap at 50%
     - Start-up
     - Power, LO 1 GHz
   * - ss_hv_cold
     - 0.224 to 0.239
     - 0.08 to 0.74 ps
     - 23.3 to 24.0 ps
     - 6.0 to 6.8 ns
     - 9.23 mW
   * - ff_lv_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - no figure
   * - ff_hv_cold
     - 0.199 to 0.226
     - 18.6 to 19.8 ps
     - 48.6 to 50.0 ps
     - 3.9 to 4.2 ns
     - 9.82 mW
   * - ss_low_rc
     - 0.211 to 0.234
     - 6.0 to 9.6 ps
     - 32.4 to 36.0 ps
     - 5.9 to 7.0 ns
     - 7.51 mW
   * - ff_high_rc
     - 0.189 to 0.222
     - 20.5 to 24.4 ps
     - 54.4 to 58.9 ps
     - 7.9 to 8.1 ns
     - 7.84 mW

The block fails at three crossings. At ff, 1.62 V, 85 C with low R a phase
never toggles at 2fLO of 2 GHz, so the bench prints no figure. At ss, 1.98 V,
-40 C the gap at 30% of the supply shrinks to 0.1 ps. At ff with high R and
C, and at ff, 1.98 V, -40 C, the shortest phase at 2fLO of 2 GHz falls below
the 0.20 duty row (0.189 and 0.199). None is mended yet, and all are listed
in ``signoff/pending``.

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
spare there and 40 mV at ss, 1.98 V, -40 C.

Loop stability (``stability``)
------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator
     - vbp buffer
     - vbn buffer
   * - ss_hv_cold
     - 69.3 deg
     - 72.6 deg
     - 85.0 deg
   * - ff_lv_hot
     - 63.0 deg
     - 72.7 deg
     - 137.3 deg
   * - ff_hv_cold
     - 15.3 deg
     - 68.4 deg
     - 86.2 deg
   * - ss_low_rc
     - 64.9 deg
     - 72.4 deg
     - 96.6 deg
   * - ff_high_rc
     - 65.5 deg
     - 73.0 deg
     - 95.4 deg

The integrator's OTA misses the 60 degree row at ff, 1.98 V, -40 C. With the
sampling plates off the summing node (sum low), its loop crosses over at
82 MHz with 15.3 degrees of margin (15.4 before the detector change), against
63.0 degrees at ff_hot. It has not been mended yet and is listed in
``signoff/pending``.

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
     - 3.93 dB
     - 1
     - 10
   * - ff_lv_hot
     - 5.64 dB
     - 2
     - 56
   * - ff_hv_cold
     - 3.90 dB
     - 1
     - 28
   * - ss_low_rc
     - 5.13 dB
     - 1
     - 33
   * - ff_high_rc
     - 5.06 dB
     - 1
     - 60

The 7 dB row holds everywhere. At ff_lv_hot the shift has two zeros in the
DAC range, the same fault as at ss_cold (the calibration's zero, listed in
``signoff/pending``), and the 5.5 dB stretch is missed there.

DAC (``dac``)
-------------

The string is ratiometric to the supply, so its LSB follows it (11.0 mV at
1.98 V, 9.0 mV at 1.62 V, 10.0 mV at 1.8 V). The bench's error against the
nominal 10 mV LSB therefore reads 7.2 to 7.4 LSB at the 1.62 V and 1.98 V
crossings and 0.11 to 0.17 LSB at 1.8 V; INL and DNL stay below 0.0002 LSB
everywhere. The string current is 11.8 to 17.5 uA.
