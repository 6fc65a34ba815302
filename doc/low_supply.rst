Receiving at the lowest supply
==============================

The TIA branch is one series path from vdd to vss: RLN, the nMOS, the input
node, the pMOS and RLP. Both devices must stay saturated from 1.62 to 1.98 V
and from -40 to 85 C, with the calibration free to move vbp. This note records
why the receiver did not receive at 1.62 V, what the TIA needs there, and each
attempt at the repair with the run that gave its figures. Every receiver figure
here is from ``signoff sim signoff/bukira.toml receiver --corner C --at
flo=1e9 --at vdd=V --at temp=T -j 1`` on the finger-merged extraction of the
core and the schematics of the other blocks, one thread a run, up to eight runs
side by side, on the working tree of the attempt (none of it committed before
the last).

Cause
-----

The nMOS gate bias was the vbn pin copied by a unity-gain buffer, 1.60 V at
every corner. The nMOS drain hangs from vdd through RLN, so at 1.62 V the drain
fell below the gate by more than a threshold. At tt, 1.62 V, 85 C the receiver
calibrated to code 25 and gave 1.67 dB of gain and -3.01 dB of S11 (LO 1 GHz).
In the DC sweep below, vbn of 1.60 V at that corner gives the shift three
zeros in the DAC range, and at the lowest one both devices sit more than
200 mV below Vdsat at 308 uA a branch.

What the TIA needs
------------------

A DC sweep of the TIA schematic alone (a scratch deck built from
``benches/tia_op.sp``: ideal vbn and vbp through 500 ohm, the calibration's
on-chip step shift against vbp, then the receive operating point at the first
zero) was run over tt, ss and ff, 1.62, 1.8 and 1.98 V and -40, 27 and 85 C,
with vbn from 1.30 to 1.75 V in 25 mV steps. A vbn counts as good when the shift
has one zero and both devices keep more than 100 mV above Vdsat there.

.. list-table:: Good vbn at tt
   :header-rows: 1

   * - Supply
     - -40 C
     - 27 C
     - 85 C
   * - 1.62 V
     - 1.450 to 1.525 V
     - 1.425 to 1.500 V
     - 1.400 to 1.475 V
   * - 1.80 V
     - 1.550 to 1.650 V
     - 1.525 to 1.625 V
     - 1.525 to 1.600 V
   * - 1.98 V
     - 1.675 V and up
     - 1.650 V and up
     - 1.625 V and up

No single vbn serves 1.62 and 1.98 V. The input node at the good settings sits
at 0.55 to 0.60 of vdd at every corner, and the good vbn falls with temperature
and from ss to ff as the nMOS Vgs does. A fixed vbn also moves the zero by about
27 codes from -40 to 85 C, which with the other spreads does not fit in the DAC.

Design
------

The vbn buffer is now fed by a level stage (``cells/bias_buffer.sch``). A
divider of two res_high_po_0p35 resistors (450 and 550 um, about 1 Mohm,
opened in power-down) between vdd and the trim pin gives a tap at 0.55 vdd +
0.45 Vpin. A small OTA (4 uA) holds the source of a replica of the TIA nMOS
(lvt 8/1 um, body on source, 8 uA, about the TIA's current density) on that
tap, so its gate, vbn_t, sits one TIA Vgs above the tap and follows supply,
temperature and process. A 2 pF capacitor makes vbn_t static. The unity-gain
buffer of before (regular nMOS pair, now a 320/2 um lvt mirror for reach at
1.62 V and a 128 uA tail) copies vbn_t onto the TIA gates. The pin's one setting
is 0.10 V through 10 kohm, and it sources about 2 uA. The vbp DAC moved up by
five taps (tap k is (15 + k)/180 of vdd), because with this vbn the zero runs
from code 9 at ss, 1.62 V, -40 C to code 58 at ff, 1.98 V, 85 C in the same DC
sweep with the level stage in place.

Attempts
--------

Attempt 1: one-stage level shifter. The vbn buffer's own OTA held the
replica's source on the tap, so the TIA gate line was its output and the
replica's gate hung on it. Tail 12 units (96 uA), DAC moved five taps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain I
     - S11
     - Wake-up
     - Power
   * - tt, 1.62 V, 85 C
     - 48
     - 15.05 dB
     - -9.95 dB
     - 15.98 us
     - 9.08 mW
   * - ff, 1.62 V, 85 C
     - 53
     - 15.08 dB
     - -12.02 dB
     - 15.98 us
     - 10.11 mW
   * - tt, 1.8 V, 27 C
     - 46
     - 16.30 dB
     - -12.40 dB
     - 15.98 us
     - 11.59 mW
   * - ss, 1.62 V, -40 C
     - 16
     - 13.52 dB
     - -7.43 dB
     - not reached
     - 7.15 mW

The core alone with ideal 25% phases (``signoff sim signoff/core.toml
conversion``) gave 17.35 dB at tt, 1.62 V, 85 C and 16.74 dB at ff, 1.62 V,
85 C, so the TIA now has the gain there and the rest of the loss is the
clock generator's short phases at 1.62 V. A fresh review of this attempt
(design review table, V1 to V4) found the zero within 4 codes of the top of
the DAC at ff with high R at 1.98 V, 85 C and under mismatch at ff_hot, and
vbn still 452 mV low at the first bit at ss_cold, because the tail had been
cut to 12 units.

Attempt 2: the same with 8 more tail units while the gate shorts are closed
(a boost pin on ``rc_short``) and the output mirror at 320/2 um. The codes
came closer to the DC zero at ss_cold (10), but at tt the output common mode
still drifted 3.6 mV over the last window, so the wake-up was not reached. The
tail current stepped when the shorts opened at done and moved vbn. At ff_hot
the search ended on code 63.

Attempt 3: a steady 20-unit tail (160 uA). The drift went (wake-up 15.98 us at
tt and ff_hot, 16.43 us at ss_cold), but the search at tt ended on code 42
against a DC zero of 37.8, and the gain was 15.97 dB. The core alone at the DC
zero gives 18.85 dB and at code 42 gives 17.37 dB (``conversion`` with vbp held
at 0.57 V), so the four codes cost the row. A diagnostic run with the buffer of
before (the unity follower of the pin) and its pin at 1.573 V, which puts the
same DC vbn on the gates, calibrated to code 37 and gave 17.31 dB and -13.77 dB
of S11 at tt. So the search lands off the zero because the TIA gate line was
driven by the loop through the replica, not because of the operating point.

Attempt 4: the level stage separate from the buffer, as described under
Design. This is the adopted circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain I
     - S11
     - Wake-up
     - Power
   * - tt, 1.8 V, 27 C
     - 37
     - 17.32 dB
     - -13.90 dB
     - 15.98 us
     - 11.93 mW
   * - ff, 1.98 V, 85 C
     - 59
     - 17.20 dB
     - -15.73 dB
     - 15.98 us
     - 16.09 mW
   * - ss, 1.62 V, -40 C
     - 10
     - 13.64 dB
     - -7.46 dB
     - 15.98 us
     - 7.19 mW
   * - tt, 1.62 V, 85 C
     - 42
     - 15.11 dB
     - -10.06 dB
     - 15.98 us
     - 9.14 mW
   * - ff, 1.62 V, 85 C
     - 51
     - 14.75 dB
     - -11.56 dB
     - 15.98 us
     - 9.93 mW

The calibration bench (``signoff sim signoff/bukira.toml calibration --corner
C --samples 0``, nominal die) found code 37 at tt against 38 from the open
sweep, with -0.23 dBm of IIP3, and code 59 at
ff_hot against 57, with +1.09 dBm. The stability bench gives the level stage
79 to 91 degrees and the buffer 85 to 98 degrees at the three corners.

Phases at 1.62 V
----------------

One attempt went at the phases. Widening the late NOR's pull-up in
``cg_conv`` from 3.5 to 5 um shortens the built-in non-overlap, and the
``clockgen`` bench (``signoff sim benches/crossings.toml clockgen --corner C
-j 1`` on a scratch copy of 5c94615 with that change) gave a duty of 0.189 to
0.195 at ff, 1.62 V, 85 C against 0.178 to 0.183, and 0.198 to 0.204 at tt.
It also cut the gap at 30% of the supply to 0.95 ps at ff_hot against the
5 ps row (8.3 ps now), and raised the clock power at tt by 0.08 mW, which the
12 mW row cannot take (11.93 mW now). It was not adopted, and no receiver run
was made with it.

Where it stands
---------------

With the level stage the receiver receives at every crossing of 1.62 and
1.98 V with -40 and 85 C for tt, ss and ff (``doc/crossings.rst``, section
"Whole receiver"), and every row that held at the sign-off corners before
still holds; the wake-up at ss_cold is now reached as well. At 1.62 V the gain
at LO 1 GHz still misses 16 dB except at ff, -40 C. The core alone with ideal
25% phases gives 17.35 dB at tt, 1.62 V, 85 C and 16.74 dB at ff, 1.62 V,
85 C, so the TIA's bias is no longer the limit there. The rest is the clock
generator's phases, whose duty at half the supply is 0.178 to 0.183 at ff,
1.62 V, 85 C into the drawn core with 2fLO of 2 GHz (``doc/crossings.rst``,
section "Clock generator"), and which cannot take
faster drivers within the 0.07 mW left under the 12 mW power row at tt. The
rows ``gain_tt_lv_hot`` and ``gain_ff_lv_hot`` stay in ``signoff/pending``
with these figures.
