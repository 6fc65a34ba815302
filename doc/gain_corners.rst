Conversion gain at the corners
==============================

The core's conversion gain must reach 17.5 dB on the schematic at tt, ss_cold
and ff_hot, which leaves 1.5 dB for extraction against the specification's
16 dB. The first drawn core met this at tt and ss_cold by a few hundredths of a
dB and missed it at ff_hot by 3.3 dB. Widening the TIA's nMOS from 108 um to
216 um (L = 1 um, nf = 36) fixes it. Every figure below is the lower of I and Q
from the ``conversion`` bench (vbp at the core's own calibration zero, vbn pin
at 1.60 V, 2 pF loads), run as
``signoff sim signoff/core.toml conversion --corner CORNER --schematic -j 1``
for the schematic and without ``--schematic`` for the merged extraction.

.. list-table:: Conversion gain, LO 1 GHz and 0.5 GHz
   :header-rows: 1

   * - TIA
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - MN 108/1 (before)
     - schematic
     - 17.55, 17.58 dB
     - 17.54, 17.61 dB
     - 14.22, 14.29 dB
   * - MN 108/1 (before)
     - extracted
     - 17.40, 17.49 dB
     - 17.30, 17.46 dB
     - 14.06, 14.17 dB
   * - MN 216/1
     - schematic
     - 18.54, 18.59 dB
     - 18.36, 18.46 dB
     - 17.99, 18.02 dB
   * - MN 216/1
     - extracted
     - 18.37, 18.48 dB
     - 18.11, 18.29 dB
     - 17.98, 18.05 dB

The extracted figures before the change are from the earlier whole run of
``signoff/core.toml`` ("Core: CCC-CG TIA and eight-switch mixer", Layout,
Results). The extracted figures after it are from
``signoff run signoff/core.toml -j 1`` on the redrawn core, which passed as a
whole (DRC in both decks, LVS, pex, ``core_gain`` at the three corners and both
LO frequencies, and the planted layout fault caught by LVS) in 19.2
CPU-minutes. The schematic figures come from the runs named above.
vbp at the zero moved from 0.543, 0.315 and 0.583 V (tt, ss_cold, ff_hot) to
0.568, 0.337 and 0.680 V on the schematic (0.569 and 0.683 V extracted at tt
and ff_hot). One bench run (both LO frequencies) costs 1.5 to 1.9 CPU-minutes
on the schematic and 5 to 6 CPU-minutes on the extraction, on a machine shared
with other runs.

Why ff_hot lost 3.3 dB
----------------------

We took the bench's own deck at each corner (as written by ``signoff sim``),
found the zero with its search, and then held the core in the receive state at
that vbp with the mixer off. An operating point and a 5 MHz AC current into the
I baseband nodes gave the TIA's differential input impedance Zin and
transimpedance Zt. These side decks are generated in ``build/`` and are not
kept.

.. list-table:: First-cut TIA at the calibration zero (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - Branch current
     - 148 uA
     - 363 uA
   * - RLN, RLP (from drop and current)
     - 2.45, 3.02 kohm
     - 1.98, 2.44 kohm
   * - gmn, gmp
     - 2.34, 2.12 mS
     - 3.65, 2.84 mS
   * - nMOS Vds (Vdsat)
     - 0.400 V (0.100 V)
     - 0.253 V (0.169 V)
   * - pMOS Vsd (Vdsat)
     - 0.590 V (0.092 V)
     - 0.123 V (0.185 V)
   * - pMOS gds
     - 0.04 mS
     - 1.67 mS
   * - Zin, differential
     - 250 ohm
     - 325 ohm
   * - Zt, differential, into 2 pF
     - 2277 ohm
     - 1943 ohm
   * - Zt/Zin
     - 19.2 dB
     - 15.6 dB

The pMOS is in triode at ff_hot. The loads are 19% low there, which by itself
would cost 1.8 dB, but g1 is 46% higher and would more than make up for it if
both devices stayed saturated. With the pMOS in triode its gds (1.67 mS) sits
in parallel with the common-gate input, so Zin rises from the 1/(2 g1) of a
saturated stack and less of the signal current reaches the loads. Zt/Zin, which
sets the gain from the RF port, falls by 3.6 dB against tt. The mixer's share
hardly moves. The bench's gain sits 1.6 dB below Zt/Zin at tt and 1.3 dB below
it at ff_hot, so the switch drive, Rsw and harmonic loss account for less than
0.3 dB of the difference. The output load is the same 2 pF at every corner.

The operating point is where the calibration puts it. A vbp sweep at ff_hot
gives Zt/Zin up to 20.2 dB near vbp = 0.66 to 0.68 V (about 270 to 290 uA).
The calibration's common-mode shift is positive over that range and above it
(+35 mV for the four nodes near 0.64 V in the core, with the step from its own
injectors), while in the TIA sweep (MN 108/1) the devices' own g2 at ff_hot stays
negative up to code 54 (vbp = 0.64 V). The shift turns negative only at
0.583 V, where the step drives both devices into triode (the compressed nMOS
116 mV and the pMOS 185 mV below their Vdsat). At tt the same zero lies where
the compressed nMOS is still 46 mV above its Vdsat, and the stack is saturated
at rest. The ff_hot miss is therefore finding R16 of the design review showing
up in the gain. With vbn at 1.60 V at every corner, the stack runs 2.45 times
the tt current at this zero while its loads are 19% lower.

Attempts
--------

The screening runs below used the same side decks with one size changed, at
ff_hot, and judge Zt/Zin at the zero that the bench's search would find (a
walk down from 0.75 V in 50 mV steps, then the crossing, from a 10 mV sweep).
The bench's gain is about 1.3 to 2.2 dB below Zt/Zin, so the sweeps only rank
the candidates. The chosen one was then run in the bench.

.. list-table:: Screening at ff_hot, first-cut sizes unless named
   :header-rows: 1

   * - Change
     - Zero (vbp)
     - Current
     - Zt/Zin
     - pMOS margin at rest
   * - none
     - 0.583 V
     - 363 uA
     - 15.6 dB
     - -62 mV
   * - MP 700/1
     - 0.573 V
     - 360 uA
     - 15.7 dB
     - -62 mV
   * - loads at 0.9 of their length
     - 0.569 V
     - 393 uA
     - 15.6 dB
     - -62 mV
   * - step current 0.7 times (RJS 11.9 um, RKS 22.3 um)
     - 0.593 V
     - 358 uA
     - 16.1 dB
     - -44 mV
   * - MN 144/1
     - 0.623 V
     - 362 uA
     - 17.1 dB
     - -24 mV
   * - MN 180/1
     - 0.654 V
     - 355 uA
     - 18.6 dB
     - +17 mV
   * - MN 180/1 and MP 600/1
     - 0.632 V
     - 345 uA
     - 19.0 dB
     - +25 mV
   * - MN 216/1
     - 0.680 V
     - 344 uA
     - 20.2 dB
     - +66 mV

Neither the loads nor the step move the zero away from triode, as the core
note found at tt. A wider nMOS raises g'mn, which lowers g2 = g'mp - g'mn, so
the positive shift at ff_hot shrinks and the zero moves up to a vbp where the
pMOS is saturated at rest. MN 180/1 still left the gain at ff_hot short
(18.6 dB of Zt/Zin), and at tt and ss_cold it gave 20.3 and 20.1 dB. MN 216/1
gave 20.5 and 20.2 dB there, so we took it and ran the bench (the table at the
top).

.. list-table:: MN 216/1 at the zero (schematic, side decks)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Branch current
     - 166 uA
     - 115 uA
     - 344 uA
   * - nMOS, pMOS margin over Vdsat at rest
     - 250, 484 mV
     - 225, 575 mV
     - 98, 66 mV
   * - Compressed nMOS margin with the step on
     - -4 mV
     - +12 mV
     - -91 mV
   * - Zin, differential
     - 217 ohm
     - 245 ohm
     - 196 ohm
   * - Supply current of the bench (both TIAs, mixer_bias)
     - 1.14 mA
     - 0.85 mA
     - 1.92 mA

The supply current at tt rose from 1.07 to 1.14 mA, which adds about 0.13 mW
to the 8.2 mW total. Every device is saturated at rest at ss_cold. Zin fell to
about 108 ohm a node at tt, the plan's 110 ohm.

The receiver bench, which prints s11_db, was not run with this TIA. As an
estimate we took the port voltage's phasor at the RF frequency from the
``conversion`` runs above, with |S11| = |2 Vport/Vopen - 1| for the 100 ohm
source. It gives -19.2, -16.4 and -18.7 dB (tt, ss_cold, ff_hot, LO 1 GHz,
schematic) before the change and -20.2, -17.9 and -19.7 dB after it. On the
extraction (the whole run) it gives -16.8, -15.5 and -16.4 dB at LO 1 GHz and
-18.6, -17.4 and -18.0 dB at 0.5 GHz, with the port's real part between 83 and
107 ohm. The receiver's own figure includes
the clock generator's drive and was -12.5 dB on the drawn core before this
change, so it still has to be rerun.

Gain against linearity at tt
-----------------------------

The wider nMOS moves the calibration's zero at tt to code 46.9, two codes
below the IIP3 window (49 to 52), where IIP3 is -1.1 dBm against +4.1 dBm
before ("TIA sweep at three corners", Results). A larger step moves the zero
up towards the window, but the zero then sits at a lower current and the gain
falls. The table gives the zero and IIP3 at tt from ``benches/tia_sweep.sp``
(copies of the netlist in ``build/``, sweep settings as in the TIA sweep note)
and the gain estimated from the screening decks, each corrected by the
difference between Zt/Zin and the bench's gain for MN 216/1 (1.91, 1.85 and
2.18 dB at tt, ss_cold and ff_hot). None of these variants was run in the
conversion bench.

.. list-table:: Step current and pMOS width with MN 216/1 (MN 180/1 where named)
   :header-rows: 1

   * - Change
     - tt zero, window
     - IIP3 at the tt zero
     - Estimated gain, tt, ss_cold, ff_hot
   * - none (adopted)
     - 46.9, 49 to 52
     - -1.1 dBm
     - 18.54, 18.36, 17.99 dB (bench)
   * - step current 1.2 times (RJS 6.9 um, RKS 12.95 um)
     - 48.5, 49 to 52
     - +1.0 dBm
     - 17.9, 17.6, 17.8 dB
   * - step 1.2 times and MP 1000/1
     - 50.4, 50 to 54
     - +2.8 dBm
     - 17.8, 17.5, 17.4 dB
   * - step current 1.4 times (RJS 5.9 um, RKS 11.1 um)
     - 50.2, 49 to 53
     - +8.6 dBm
     - 17.1, 16.6, 17.5 dB
   * - MN 180/1 and step 1.2 times
     - 47.5, 48 to 52
     - +4.7 dBm
     - not screened (MN 180/1 alone gave an estimated 16.5 dB at ff_hot)

With the calibration as it is, a zero on the IIP3 peak at tt costs about
1.5 dB of gain at tt and 1.7 dB at ss_cold, so no variant tried holds 17.5 dB at every
corner with the zero in the window. We kept the adopted sizes, which hold the
gain with about 0.5 dB to spare at ff_hot. The calibration zero still sits
where the step drives the compressed device to or past its Vdsat, at every
corner. That is R16, which the drain shorts are meant to cure, and it is
outside this change.
