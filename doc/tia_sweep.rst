TIA sweep at three corners
==========================

The sweep shows where the calibration would put the TIA and how linear it is
there. ``make tia-sweep CORNER=tt`` (also ``ss_cold`` and ``ff_hot``) runs
``benches/tia_sweep.sp`` in plain ngspice with ``benches/.spiceinit``
(``ngbehavior=hsa``) and the sign-off tool's models, supply and temperature for
that corner, which the target writes to ``build/tia_sweep/corner.spice``. The
log goes to ``build/tia_sweep/CORNER.log``. One sweep costs about 27 CPU-seconds.

The TIA is the schematic in the mixer's LTI equivalent (tt defaults,
Rsw = 14.2 ohm) with 2 pF loads, ideal bias sources and vbn = 1.60 V at the
gates, the pin value of every receiver bench. The code sets
vbp = 0.10 V + code x 10 mV. The common-mode shift is the calibration's (step
on minus step off, gates held, drains on their loads, mixer side open). Device
g2 is g'mp - g'mn of replicas of MN1 and MP1 at the receive operating point
with the gate alone moved. IIP3 is referred to the power available from the
100 ohm source, from two tones of -25 dBm each at 3 and 4 MHz, at every second
code and at every code within 4 of the shift's zero, and it takes the larger of
the two IM3 products.

Results
-------

The present TIA has MN 216/1 um (the note "Conversion gain at the corners" explains the change).
The row for MN 108/1 um is the same bench on the TIA before that change
(netlisted from the previous commit into ``build/``), so the two can be
compared. The g2 slope is the change of device g2 from the code below the
shift's zero to the code above it.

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
     - 46.9
     - 35.7 (two zeros)
     - +0.28 mA/V^2 a code
     - -1.1 dBm (code 47)
     - 49 to 52
     - +8.6 dBm (code 50)
   * - tt, MN 108
     - 44.4
     - 41.9 (two zeros)
     - -0.50 mA/V^2 a code
     - +4.1 dBm (code 44)
     - 44 to 48
     - +9.7 dBm (code 46)
   * - ss_cold, MN 216
     - 11.1 and 23.7
     - 14.9
     - +0.50 mA/V^2 a code
     - -3.4 dBm (code 24)
     - 26
     - +2.6 dBm (code 26)
   * - ss_cold, MN 108
     - 7.5 and 21.5
     - 19.4
     - -0.74 mA/V^2 a code
     - +1.5 dBm (code 22)
     - none
     - +1.5 dBm (code 22)
   * - ff_hot, MN 216
     - 58.0
     - none
     - +0.82 mA/V^2 a code
     - -8.3 dBm (code 58)
     - none
     - -3.5 dBm (code 52)
   * - ff_hot, MN 108
     - 48.3
     - 61.2 (two zeros)
     - +1.17 mA/V^2 a code
     - -5.9 dBm (code 48)
     - 62
     - +2.7 dBm (code 62)

The MN 108 rows agree with findings R16 and R17 of the design review. The shift
has one zero at tt and ff_hot and two at ss_cold, where a search from code 32
settles on the upper one.

R16 still stands with the present TIA. Its shift's zero misses the +2 dBm
window at every corner. At tt it now lies two codes below the window, so the
wider nMOS that mends the gain at ff_hot costs the calibrated code 5 dB of
IIP3 at tt (+4.1 to -1.1 dBm). At ss_cold the peak rises from +1.5 to
+2.6 dBm (R17), but the zero stays two codes below it. At ff_hot no code
reaches +2 dBm. The device g2 at the tt zero is about -17 mA/V^2, far from its
own zero, which shows how much the drain terms set the IIP3 peak. The slope at
the zero is under the plan's 1 mA/V^2 a code at every corner. These misses come
from the calibration's large-signal shift, which the drain shorts of R16 are
meant to replace, and they are not fixed here.

Side runs at tt
---------------

Three variants of the present TIA were swept at tt from copies of its netlist
in ``build/``, to see what moves the shift's zero back onto the window. None of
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
