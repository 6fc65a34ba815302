TIA sweep at three corners
==========================

The sweep shows where the calibration would put the TIA and how linear it is
there. ``make tia-sweep CORNER=tt`` (also ``ss_cold`` and ``ff_hot``) runs
``benches/tia_sweep.sp`` in plain ngspice with ``benches/.spiceinit``
(``ngbehavior=hsa``) and the sign-off tool's models, supply and temperature for
that corner, which the target writes to ``build/tia_sweep/corner.spice``. The
log goes to ``build/tia_sweep/CORNER.log``. One sweep costs about 27 CPU-seconds.

The TIA is the schematic in the mixer's LTI equivalent (tt defaults,
Rsw = 14.2 ohm) with 2 pF loads, vbp from an ideal source and vbn from the
level stage and buffer of ``bias_buffer`` with the trim pin at 0.10 V through
10 kohm, as in every receiver bench. The code sets vbp to the DAC's tap,
(15 + code)/180 of vdd. The common-mode shift is the calibration's (step
on minus step off, gates held, drains on their loads, mixer side open). Device
g2 is g'mp - g'mn of replicas of MN1 and MP1 at the receive operating point
with the gate alone moved. IIP3 is referred to the power available from the
100 ohm source, from two tones of -25 dBm each at 3 and 4 MHz, at every second
code and at every code within 4 of the shift's zero, and it takes the larger of
the two IM3 products.

Results
-------

The present TIA has MN 216/1 um (the note "Conversion gain at the corners"
explains the change). Its rows were run on 2026-12-24 on the present cells.
The rows marked "1.60 V" are the same bench before the level stage, with vbn
held at 1.60 V and the taps five codes lower (0.10 V + code x 10 mV), and the
rows for MN 108/1 um are the TIA before the width change with that bias, so
the three can be compared (the codes of the older rows are on the older taps).
The g2 slope is the change of device g2 from the code below the shift's zero
to the code above it.

.. list-table::
   :header-rows: 1

   * - Corner, TIA
     - Shift zero (code)
     - Device g2 zero (code)
     - g2 slope at the shift zero
     - IIP3 at the shift zero
     - Codes at or above +2 dBm
     - Peak IIP3
   * - tt, MN 216
     - 37.0
     - none
     - +0.28 mA/V^2 a code
     - -2.8 dBm (code 37)
     - 40 to 44
     - +8.5 dBm (code 41)
   * - tt, MN 216, 1.60 V
     - 46.9
     - 35.7 (two zeros)
     - +0.28 mA/V^2 a code
     - -1.1 dBm (code 47)
     - 49 to 52
     - +8.6 dBm (code 50)
   * - tt, MN 108, 1.60 V
     - 44.4
     - 41.9 (two zeros)
     - -0.50 mA/V^2 a code
     - +4.1 dBm (code 44)
     - 44 to 48
     - +9.7 dBm (code 46)
   * - ss_cold, MN 216
     - 6.9
     - none
     - +0.43 mA/V^2 a code
     - -5.7 dBm (code 7)
     - none
     - -0.3 dBm (code 12)
   * - ss_cold, MN 216, 1.60 V
     - 11.1 and 23.7
     - 14.9
     - +0.50 mA/V^2 a code
     - -3.4 dBm (code 24)
     - 26
     - +2.6 dBm (code 26)
   * - ss_cold, MN 108, 1.60 V
     - 7.5 and 21.5
     - 19.4
     - -0.74 mA/V^2 a code
     - +1.5 dBm (code 22)
     - none
     - +1.5 dBm (code 22)
   * - ff_hot, MN 216
     - 57.8
     - none
     - +0.16 mA/V^2 a code
     - -0.5 dBm (code 58)
     - 60 to 62
     - +7.8 dBm (code 62)
   * - ff_hot, MN 216, 1.60 V
     - 58.0
     - none
     - +0.82 mA/V^2 a code
     - -8.3 dBm (code 58)
     - none
     - -3.5 dBm (code 52)
   * - ff_hot, MN 108, 1.60 V
     - 48.3
     - 61.2 (two zeros)
     - +1.17 mA/V^2 a code
     - -5.9 dBm (code 48)
     - 62
     - +2.7 dBm (code 62)

With the level stage the shift has one zero at every corner, and ff_hot now
has a +2 dBm window, three codes above the zero. R16 still stands: the zero
misses the +2 dBm window at every corner, by three codes at tt and ff_hot, and
at ss_cold no code reaches +2 dBm (R17). The best IIP3 at ss_cold fell from
+2.6 to -0.3 dBm. The level stage puts vbn at about 1.51 V there, against the
1.55 V that the old buffer reached from its 1.60 V pin, and the fall has not
been analysed further. The device g2 has no zero at any corner, which shows
how much the drain terms set the IIP3 peak. The slope at the zero is under the
plan's 1 mA/V^2 a code at every corner. These misses come from the
calibration's large-signal shift, which the drain shorts of R16 are meant to
replace, and they are not fixed here.

Side runs at tt
---------------

Three variants of the TIA with MN 216/1 um were swept at tt with vbn at 1.60 V,
from copies of its netlist in ``build/``, to see what moves the shift's zero back onto the window. None of
them was run at the other corners or in the conversion bench.

.. list-table::
   :header-rows: 1

   * - Change from MN 216
     - Shift zero
     - IIP3 at the zero
     - Codes at or above +2 dBm
     - Peak IIP3
   * - MP 1000/1 um (nf = 200)
     - 48.7
     - +0.1 dBm
     - 50 to 54
     - +8.4 dBm (code 52)
   * - step current 1.2 times (RJS 6.9 um, RKS 12.95 um)
     - 48.5
     - +1.0 dBm
     - 49 to 52
     - +8.6 dBm (code 50)
   * - MN 162/1 um (nf = 27)
     - 45.4
     - -0.8 dBm
     - 47 to 50
     - +8.9 dBm (code 49)

The larger step moves the zero up by 1.6 codes and leaves the window where it
is, so it comes closest. It also pushes the compressed nMOS further into
triode. In the screening of "Conversion gain at the corners" (Attempts) the
smaller step raised the ff_hot gain, so the larger one may lower it. It was not
run at ff_hot, and it needs the conversion bench there before it is taken.
