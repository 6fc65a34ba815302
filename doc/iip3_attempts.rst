IIP3 attempts at tt
===================

The calibration must land on a code where the in-band IIP3 is at least +2 dBm
(the specification's row, +6 dBm stretch). Each attempt below changed the TIA
(``cells/tia.sch``) and was judged with ``benches/tia_sweep.sp`` on the
schematic at tt (1.8 V, 27 C) with vbn = 1.65 V. The calibrated code is the
nearer code to the sign change of the calibration's common-mode shift, and the
IIP3 figures are referred to the power available from the 100 ohm source with
two tones of -25 dBm at 3 and 4 MHz.

.. list-table::
   :header-rows: 1

   * - Version
     - Change
     - Calibrated code (zero)
     - IIP3 at that code
     - Peak IIP3 (code)
     - Run
   * - First cut
     - none (drains on the rails in calibration, MN 32/0.5, MP 150/0.5)
     - 34 (34.2)
     - -5.4 dBm
     - +11.4 dBm (48)
     - ``benches/tia_sweep.sp``, 2026-12-21
   * - Attempt 1
     - drains left on their loads in calibration (rail switches removed),
       L = 1 um, MN 108/1, MP 500/1, loads 2.0 and 2.4 kohm, step injector
       current raised 1.6 times
     - 42 (41.8)
     - +4.5 dBm
     - +12.7 dBm (45)
     - ``benches/tia_sweep.sp``, 2026-12-21

Attempt 1 meets the +2 dBm row at tt, with the zero inside the window of codes
41 to 48, so no further attempt was made. The +6 dBm stretch is missed at the
calibrated code by 1.5 dB.

The sizes of attempt 1 came from side runs on a parametrised copy of the cell,
which are not kept in the project. They showed the following, all at tt:

- With the drains on the rails the IIP3 peak sat 10 to 14 codes above the
  calibration's zero for every sizing tried (nMOS 32 to 90 um, pMOS 150 to
  440 um, L of 0.5 and 1 um) and for vbn from 1.55 to 1.70 V. vbn moves the
  zero and the peak together.
- Leaving the drains on their loads moved the zero up by 3 codes at L = 0.5 um
  and by 6 to 11 codes at L = 1 um, to within about 4 codes of the peak.
- A larger step moves the zero further up (the shift is not purely quadratic at
  45 mV). It also brings the compressed nMOS to within 47 mV of its Vdsat at
  tt, which is the weak point of this attempt.
- Lower loads raise the current at which the peak occurs, and wider devices
  keep g1 up at that current.
